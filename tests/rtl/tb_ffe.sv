`timescale 1ns / 1ps

module tb_ffe;

  logic            ck500 = 1'b0;
  logic            rst_n = 1'b0;
  logic            start_cold = 1'b0;
  logic            start_warm = 1'b0;
  logic            stop = 1'b0;
  logic [7:0][4:0] presets;
  logic [7:0]      level_preset = 8'd50;
  logic [7:0]      level_start;
  logic [4:0]      code_start;
  logic [7:0]      wait_cycles = 8'd64;
  logic [5:0]      cap = 6'd32;
  logic [31:0]     d_word, e_word;
  logic            word_valid = 1'b0;

  logic             active, refining, finished, capped;
  logic [4:0]       post_code;
  logic [7:0]       level;
  logic [7:0][12:0] fom;
  logic [2:0]       best;
  logic [5:0]       steps;
  logic [7:0]       windows;
  logic [15:0]      post_sum, level_sum;

  always #1 ck500 = !ck500;

  tx_ffe dut (
      .ck500       (ck500),
      .rst500_n    (rst_n),
      .start_cold  (start_cold),
      .start_warm  (start_warm),
      .stop        (stop),
      .presets     (presets),
      .level_preset(level_preset),
      .level_start (level_start),
      .code_start  (code_start),
      .wait_cycles (wait_cycles),
      .cap         (cap),
      .d_word      (d_word),
      .e_word      (e_word),
      .word_valid  (word_valid),
      .active      (active),
      .refining    (refining),
      .post_code   (post_code),
      .level       (level),
      .finished    (finished),
      .capped      (capped),
      .fom         (fom),
      .best        (best),
      .steps       (steps),
      .windows     (windows),
      .post_sum    (post_sum),
      .level_sum   (level_sum)
  );

  // returns
  // d is 0xcccccccc in every word, so even bits differ from the bit before them and odd bits
  // repeat it. Over 64 words (2048 bits) x odd and y even bits are sent with e = d, the rest
  // with e = !d. Then the post sum, over e_k*d_(k-1), is 2(x - y), and the level sum, over
  // e_k*d_k, is 2(x + y) - 2048. The pattern repeats every 64 words, so that any window of
  // 64 or 128 words holds exactly one or two periods.
  int x_count, y_count;
  int word_index = 0;

  function automatic logic [31:0] returns(input int word, input int x, input int y);
    logic [31:0] e;
    int odd_here, even_here, odd_seen, even_seen;
    odd_here  = ((word + 1) * x) / 64 - (word * x) / 64;
    even_here = ((word + 1) * y) / 64 - (word * y) / 64;
    odd_seen  = 0;
    even_seen = 0;
    for (int i = 0; i < 32; i++) begin
      if (i % 2 == 1) begin
        e[i] = odd_seen < odd_here ? d_word[i] : !d_word[i];
        odd_seen++;
      end else begin
        e[i] = even_seen < even_here ? d_word[i] : !d_word[i];
        even_seen++;
      end
    end
    return e;
  endfunction

  assign d_word = 32'hcccccccc;

  // each scenario maps the driven code and level to the returns; the FFE only changes them
  // at a window's end and then waits, so the returns change only between counted windows
  typedef enum {
    RISE,
    RISE_HIGH,
    FALL,
    LEVEL,
    TRACK,
    DITHER,
    STRADDLE,
    CAPPED,
    PRESETS,
    TURN_BACK,
    TURN_STAY
  } scenario_t;
  scenario_t scenario;

  always_comb begin
    x_count = 512;
    y_count = 512;
    case (scenario)
      RISE: if (post_code == 5'd10) {x_count, y_count} = {32'd548, 32'd476};
            else {x_count, y_count} = {32'd546, 32'd478};
      RISE_HIGH: if (post_code == 5'd22) {x_count, y_count} = {32'd548, 32'd476};
                 else {x_count, y_count} = {32'd546, 32'd478};
      FALL: if (post_code == 5'd10) {x_count, y_count} = {32'd476, 32'd548};
            else {x_count, y_count} = {32'd478, 32'd546};
      LEVEL: if (refining && level == 8'd50) {x_count, y_count} = {32'd550, 32'd550};
      TRACK: if (level < 8'd117) {x_count, y_count} = {32'd550, 32'd550};
             else if (level > 8'd118) {x_count, y_count} = {32'd474, 32'd474};
      DITHER: if (level <= 8'd117) {x_count, y_count} = {32'd550, 32'd550};
              else {x_count, y_count} = {32'd474, 32'd474};
      STRADDLE: if (level <= 8'd118) {x_count, y_count} = {32'd550, 32'd550};
                else {x_count, y_count} = {32'd474, 32'd474};
      CAPPED: {x_count, y_count} = {32'd548, 32'd476};
      TURN_BACK: if (post_code == 5'd10) {x_count, y_count} = {32'd548, 32'd476};
                 else if (post_code == 5'd11) {x_count, y_count} = {32'd462, 32'd562};
      TURN_STAY: if (post_code == 5'd10) {x_count, y_count} = {32'd562, 32'd462};
                 else if (post_code == 5'd11) {x_count, y_count} = {32'd476, 32'd548};
      PRESETS: if (!refining) begin
        // figure of merit |2c - 25| * 100 over 4096 bits, so 1024 - fom/4 of each kind
        x_count = 1024 - (post_code > 12 ? 2 * post_code - 25 : 25 - 2 * post_code) * 25;
        y_count = x_count;
      end
      default: ;
    endcase
  end

  always @(posedge ck500) begin
    word_valid <= 1'b1;
    e_word     <= returns(word_index % 64, x_count, y_count);
    word_index <= word_index + 1;
  end

  int failures = 0;
  int checks = 0;

  task automatic expect_equal(input string what, input int got, input int want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end else $display("ok   %s = %0d", what, got);
  endtask

  task automatic run(input scenario_t which, input logic cold, input int code, input int start_level);
    scenario    = which;
    code_start  = 5'(code);
    level_start = 8'(start_level);
    @(negedge ck500);
    if (cold) start_cold = 1'b1;
    else start_warm = 1'b1;
    @(negedge ck500);
    start_cold = 1'b0;
    start_warm = 1'b0;
    fork
      begin
        wait (finished === 1'b1);
        @(negedge ck500);
      end
      begin
        repeat (20000) @(negedge ck500);
        $display("FAIL run did not finish");
        failures++;
      end
    join_any
    disable fork;
  endtask

  initial begin
    presets = {5'd23, 5'd20, 5'd17, 5'd14, 5'd11, 5'd8, 5'd5, 5'd2};
    scenario = LEVEL;
    repeat (3) @(negedge ck500);
    rst_n = 1'b1;
    repeat (2) @(negedge ck500);

    // a post sum of +144 (above the dead zone) steps up, +136 holds twice and ends
    run(RISE, 1'b0, 10, 100);
    expect_equal("rise: code", post_code, 11);
    expect_equal("rise: steps", steps, 1);
    expect_equal("rise: windows", windows, 3);
    expect_equal("rise: last post sum", $signed(post_sum), 136);
    expect_equal("rise: last level sum", $signed(level_sum), 0);
    expect_equal("rise: not capped", capped, 0);
    // the level follows the step: 100 - round(100 / (64 - 10)), and no window moved it otherwise
    expect_equal("rise: level follows the code", level, 98);

    // from code 22 at 230 mV: 230 - round(230 / 42) = 225 (at 23's weight it would be 224, at
    // 64 units' 226)
    run(RISE_HIGH, 1'b0, 22, 230);
    expect_equal("rise high: code", post_code, 23);
    expect_equal("rise high: level follows the code", level, 225);

    // -144 steps down, -136 holds
    run(FALL, 1'b0, 10, 100);
    expect_equal("fall: code", post_code, 9);
    expect_equal("fall: steps", steps, 1);
    expect_equal("fall: last post sum", $signed(post_sum), -136);
    expect_equal("fall: windows", windows, 3);
    expect_equal("fall: level follows the code", level, 102);

    // cold: a level sum of +152 raises the level from LEVEL by the first step of 8 mV, then
    // both hold; every preset ties at 2048 inside, so the first is kept
    run(LEVEL, 1'b1, 0, 0);
    expect_equal("level: level", level, 58);
    expect_equal("level: best", best, 0);
    expect_equal("level: code", post_code, 2);
    expect_equal("level: steps", steps, 0);
    expect_equal("level: windows", windows, 3);

    // warm, amplitude between 117 and 118 mV: steps of 1, 2, 4, 8 and 16 mV up to 131, turn
    // and halve to 8 (123), 8 again (115, no growth after a turn), 4 (119), 2 (117), held twice
    run(TRACK, 1'b0, 10, 100);
    expect_equal("track: level", level, 117);
    expect_equal("track: windows", windows, 11);
    expect_equal("track: not capped", capped, 0);

    // warm, no level inside the dead zone: as above to 117, then 118 and 117 at the smallest
    // step, each turn held, and the run ends on the second without moving
    run(DITHER, 1'b0, 10, 100);
    expect_equal("dither: level", level, 118);
    expect_equal("dither: windows", windows, 11);
    expect_equal("dither: code", post_code, 10);

    // warm, 118 asks up and 119 down, so no level holds: the walk of track turns at 119 and 117
    // and then up to 118 at the 1 mV step in window 10, which fixes the level, so window 11 holds
    // although its sum asks up, and the run ends (a level that moved on would take two more windows,
    // to 119 and back)
    run(STRADDLE, 1'b0, 10, 100);
    expect_equal("straddle: level", level, 118);
    expect_equal("straddle: windows", windows, 11);
    expect_equal("straddle: code", post_code, 10);
    expect_equal("straddle: not capped", capped, 0);

    // a sum that never holds ends on the step cap
    cap = 6'd2;
    run(CAPPED, 1'b0, 10, 100);
    expect_equal("cap: capped", capped, 1);
    expect_equal("cap: code", post_code, 12);
    expect_equal("cap: steps", steps, 2);
    expect_equal("cap: windows", windows, 3);
    expect_equal("cap: level follows two steps", level, 96);
    cap = 6'd32;

    // presets: codes 11 and 14 tie at 300, the earlier one is kept
    run(PRESETS, 1'b1, 0, 0);
    expect_equal("presets: fom 0", fom[0], 2100);
    expect_equal("presets: fom 1", fom[1], 1500);
    expect_equal("presets: fom 2", fom[2], 900);
    expect_equal("presets: fom 3", fom[3], 300);
    expect_equal("presets: fom 4", fom[4], 300);
    expect_equal("presets: fom 5", fom[5], 900);
    expect_equal("presets: fom 7", fom[7], 2100);
    expect_equal("presets: best", best, 3);
    expect_equal("presets: code", post_code, 11);
    expect_equal("presets: level from the register", level, 50);
    expect_equal("presets: refinement windows", windows, 2);

    // +200 at 10 steps up, -144 at 11 asks to turn back: 11 had the smaller sum and is kept
    run(TURN_STAY, 1'b0, 10, 100);
    expect_equal("turn stay: code", post_code, 11);
    expect_equal("turn stay: steps", steps, 1);
    expect_equal("turn stay: last post sum", $signed(post_sum), -144);

    // +144 at 10 steps up, -200 at 11 turns back to 10, and +144 there no longer moves the code;
    // the bracket kept at 11 does not apply to a run from 10
    run(TURN_BACK, 1'b0, 10, 100);
    expect_equal("turn back: code", post_code, 10);
    expect_equal("turn back: steps", steps, 1);
    expect_equal("turn back: last post sum", $signed(post_sum), 144);
    // 100 - 2 at the step to 11, then + round(98 / 53) at the step back
    expect_equal("turn back: level follows both steps", level, 100);

    // a warm run from 10 keeps that bracket: +144 asks for 11 again and settles at once
    run(TURN_BACK, 1'b0, 10, 100);
    expect_equal("warm bracket: code", post_code, 10);
    expect_equal("warm bracket: steps", steps, 0);
    expect_equal("warm bracket: windows", windows, 2);

    // from 11 there is no bracket: down to 10 on -144, then +200 there turns back to 11
    run(TURN_STAY, 1'b0, 11, 100);
    expect_equal("no bracket: code", post_code, 11);
    expect_equal("no bracket: steps", steps, 1);

    $display("tb_ffe: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "tb_ffe failed");
    $finish;
  end

endmodule
