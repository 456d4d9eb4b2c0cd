`timescale 1ns / 1ps

module tb_top;

  logic        ck500 = 1'b0, ck1g = 1'b0, ck2i = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_wr = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic [7:0]  dm, dp, pu_code, pd_code, rep_pu, rep_pd, fe_level;
  logic        idle, rep_en, rep_mode, rep_pu_half, rep_pd_half, cmp_en, cmp_swap, cmp_out;
  logic [4:0]  post_seg;
  logic        fe_valid = 1'b0;
  logic [31:0] fe_d = '0, fe_e = '0;
  logic        train_busy, train_done, cal_fail;

  always #0.25 ck2i = !ck2i;
  always #0.5 ck1g = !ck1g;
  always #1 ck500 = !ck500;

  tx_top dut (.*);

  // replica and comparator, targets in tenths of a code, one per pass
  int target[4];
  int applied;
  logic too_weak;

  always_comb begin
    applied  = rep_mode ? 10 * int'(rep_pd) + 5 * int'(rep_pd_half)
                        : 10 * int'(rep_pu) + 5 * int'(rep_pu_half);
    too_weak = applied < target[2*int'(rep_mode)+int'(cmp_swap)];
    cmp_out  = (rep_mode ? too_weak : !too_weak) ^ cmp_swap;
  end

  // link: two-tap channel behind the driver's post tap, noise, slicer, then 100 ns of back
  // channel and a bit offset of 13 UI
  // y_n = a0 x_n + a1 x_(n-1), x_n = ((64-k) d_n - k d_(n-1)) / 64, with a0 = 150 mV and
  // a1 = 60 mV, so the post-cursor of y vanishes at k = 64*60/210 = 18.3
  localparam int DELAY_BITS = 50 * 32 + 13;
  real  x_last = 0.0;
  int   d_last = 1;
  logic slice_d[$];
  logic slice_e[$];
  int   seed = 7;

  function automatic real noise();
    real total = 0.0;
    for (int i = 0; i < 12; i++) total += $itor($urandom(seed) % 10000) / 10000.0;
    seed = seed + 1;
    return 4.0 * (total - 6.0);
  endfunction

  int   post_code;
  logic link_cut = 1'b0;

  assign post_code = int'(post_seg[2:0]) + 8 * int'(post_seg[3]) + 8 * int'(post_seg[4]);

  always @(posedge ck500) begin
    if (dut.gen_valid) begin
      for (int i = 0; i < 32; i++) begin
        int  d;
        real x, y;
        d = dut.gen_word[i] ? 1 : -1;
        x = ($itor((64 - post_code) * d) - $itor(post_code * d_last)) / 64.0;
        y = idle ? noise() : 150.0 * x + 60.0 * x_last + noise();
        slice_d.push_back(y > 0.0);
        slice_e.push_back(y > $itor(fe_level) * $itor(d));
        x_last = x;
        d_last = d;
      end
    end
    if (slice_d.size() >= DELAY_BITS + 32) begin
      logic [31:0] word_d, word_e;
      for (int i = 0; i < 32; i++) begin
        word_d[i] = slice_d.pop_front();
        word_e[i] = slice_e.pop_front();
      end
      fe_valid <= !link_cut;
      fe_d     <= word_d;
      fe_e     <= word_e;
    end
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

  task automatic expect_within(input string what, input int got, input int low, input int high);
    checks++;
    if (got < low || got > high) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d to %0d", what, got, low, high);
    end else $display("ok   %s = %0d (%0d to %0d)", what, got, low, high);
  endtask

  task automatic write(input logic [5:0] addr, input logic [31:0] data);
    @(negedge ck500);
    reg_wr    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge ck500);
    reg_wr = 1'b0;
  endtask

  task automatic read(input logic [5:0] addr, output logic [31:0] data);
    @(negedge ck500);
    reg_addr = addr;
    @(negedge ck500);
    data = reg_rdata;
  endtask

  task automatic run(input logic [31:0] command);
    write(6'h00, command);
    @(negedge ck500);
    expect_equal("run started", train_busy, 1);
    fork
      wait (train_busy === 1'b0);
      begin
        repeat (40000) @(negedge ck500);
        $display("FAIL run did not end");
        failures++;
      end
    join_any
    disable fork;
  endtask

  // cycles in each state of the sequencer, for the record
  int state_cycles[5];
  always @(posedge ck500) if (train_busy) state_cycles[dut.state_code]++;

  task automatic show_states(input string run_name);
    $display("%s: cycles in calibrate %0d, lock %0d, presets %0d, refine %0d", run_name,
             state_cycles[1], state_cycles[2], state_cycles[3], state_cycles[4]);
    state_cycles = '{0, 0, 0, 0, 0};
  endtask

  logic [31:0] status, codes, result, cycles, errors;

  initial begin
    target = '{903, 956, 702, 757};
    repeat (5) @(negedge ck500);
    rst_n = 1'b1;
    repeat (5) @(negedge ck500);

    // cold run: PU passes 90 and 96 give round(sqrt(154*160)) - 64 = 93, PD passes 70 and 76
    // give round(sqrt(134*140)) - 64 = 73
    run(32'h1);
    read(6'h20, status);
    read(6'h01, codes);
    read(6'h24, result);
    read(6'h25, cycles);
    expect_equal("cold: end reason", status[11:8], 1);
    expect_equal("cold: done", train_done, 1);
    expect_equal("cold: pull-up code", codes[7:0], 93);
    expect_equal("cold: pull-down code", codes[15:8], 73);
    expect_equal("cold: driven pull-up", pu_code, 93);
    expect_within("cold: post code", codes[20:16], 16, 20);
    expect_within("cold: cycles", cycles, 1000, 25000);
    $display("cold: post %0d, level %0d mV, %0d steps, %0d windows, %0d cycles",
             result[4:0], result[15:8], result[21:16], result[31:24], cycles);
    show_states("cold");

    // warm run from the stored codes
    run(32'h2);
    read(6'h20, status);
    read(6'h25, cycles);
    read(6'h01, codes);
    expect_equal("warm: end reason", status[11:8], 1);
    expect_within("warm: cycles", cycles, 100, 1000);
    expect_within("warm: post code", codes[20:16], 16, 20);
    $display("warm: %0d cycles", cycles);
    show_states("warm");

    // one injected error is counted once
    write(6'h00, 32'h40);
    repeat (100) @(negedge ck500);
    write(6'h00, 32'h20);
    repeat (100) @(negedge ck500);
    read(6'h26, errors);
    expect_equal("inject: locked", errors[16], 1);
    expect_equal("inject: errors", errors[15:0], 1);

    // a reference outside the range saturates the first pass; the stored codes are kept
    target = '{3000, 3000, 702, 757};
    run(32'h4);
    read(6'h20, status);
    read(6'h01, codes);
    expect_equal("cal_fail: end reason", status[11:8], 2);
    expect_equal("cal_fail: flag", cal_fail, 1);
    expect_equal("cal_fail: codes kept", codes[15:0], 16'h495d);

    // a calibration that outlasts its time-out ends the run and releases the replica
    target = '{903, 956, 702, 757};
    write(6'h04, 255);
    write(6'h10, 1000);
    run(32'h4);
    read(6'h20, status);
    read(6'h01, codes);
    expect_equal("calibration time-out: end reason", status[11:8], 4);
    expect_equal("calibration time-out: replica released", {rep_en, cmp_en}, 0);
    expect_equal("calibration time-out: codes kept", codes[15:0], 16'h495d);
    write(6'h04, 32);
    write(6'h10, 1536);

    // no returns: the warm run ends on the lock time-out with the post code kept
    link_cut = 1'b1;
    run(32'h2);
    read(6'h20, status);
    read(6'h25, cycles);
    expect_equal("lock time-out: end reason", status[11:8], 5);
    expect_equal("lock time-out: not done", train_done, 0);
    // the start cycle and TO_LOCK cycles in the lock state
    expect_equal("lock time-out: cycles", cycles, 201);
    link_cut = 1'b0;

    $display("tb_top: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "tb_top failed");
    $finish;
  end

endmodule
