`timescale 1ns / 1ps

// The aligned PRBS checker on its own: it locks on its generator's words with either polynomial,
// never on a far end that returns only zeros or only ones, and drops a locked copy left in the
// stuck state by a change of polynomial.
module tb_prbs;

  logic        ck500 = 1'b0;
  logic        rst_n = 1'b0;
  logic        poly31 = 1'b0;
  logic [31:0] gen_word;
  logic        gen_valid;
  logic [1:0]  far = 2'd0;  // 0: the generator's words, 1: only zeros, 2: only ones
  logic [31:0] chk_word;
  logic [15:0] chk_errors;
  logic        chk_locked;
  logic [31:0] chk_ref;
  logic        chk_ref_valid;

  always #1 ck500 = !ck500;

  assign chk_word = far == 2'd0 ? gen_word : far == 2'd1 ? 32'h0 : 32'hffff_ffff;

  tx_prbs dut (
      .ck500        (ck500),
      .rst500_n     (rst_n),
      .poly31       (poly31),
      .inject       (1'b0),
      .gen_word     (gen_word),
      .gen_valid    (gen_valid),
      .chk_word     (chk_word),
      .chk_valid    (gen_valid),
      .chk_clear    (1'b0),
      .chk_relock   (1'b0),
      .chk_hold     (1'b0),
      .chk_errors   (chk_errors),
      .chk_locked   (chk_locked),
      .chk_ref      (chk_ref),
      .chk_ref_valid(chk_ref_valid)
  );

  int checks = 0, failures = 0;

  task automatic expect_equal(input string what, input longint got, input longint want);
    checks++;
    if (got != want) begin
      failures++;
      $display("FAIL %s: got %0d, expected %0d", what, got, want);
    end else $display("ok   %s = %0d", what, got);
  endtask

  task automatic restart(input logic long_poly, input logic [1:0] far_end);
    rst_n  = 1'b0;
    poly31 = long_poly;
    far    = far_end;
    repeat (2) @(posedge ck500);
    #0.5 rst_n = 1'b1;
  endtask

  // words until lock, at most `limit`; `limit` + 1 when the checker did not lock
  task automatic words_to_lock(input int limit, output int words);
    words = 0;
    while (!chk_locked && words <= limit) begin
      @(posedge ck500);
      #0.5 words++;
    end
  endtask

  // cycles with lock among the next `count`
  task automatic locked_cycles(input int count, output int locked);
    locked = 0;
    repeat (count) begin
      @(posedge ck500);
      #0.5 locked += chk_locked;
    end
  endtask

  int words, locked;

  initial begin
    // a live far end: a seed word and a window of 16 words, with no error
    for (int long_poly = 0; long_poly < 2; long_poly++) begin
      restart(long_poly[0], 2'd0);
      words_to_lock(40, words);
      expect_equal($sformatf("PRBS-%0d: lock within 20 words", long_poly ? 31 : 7), words <= 20, 1);
      expect_equal($sformatf("PRBS-%0d: errors after lock", long_poly ? 31 : 7), chk_errors, 0);
    end

    // a dead far end, only zeros or only ones, with either polynomial: never locked
    for (int long_poly = 0; long_poly < 2; long_poly++)
      for (int level = 1; level <= 2; level++) begin
        restart(long_poly[0], 2'(level));
        locked_cycles(400, locked);
        expect_equal($sformatf("PRBS-%0d, far end all %0d: cycles locked of 400", long_poly ? 31 : 7,
                               level - 1), locked, 0);
      end

    // locked on PRBS-31, the polynomial changed to PRBS-7 just after a word whose newest 7 bits are
    // zero, so that the copy's PRBS-7 taps are all zero, and the far end dead from then
    restart(1'b1, 2'd0);
    words_to_lock(40, words);
    expect_equal("PRBS-31 before the change: locked", chk_locked, 1);
    words = 0;
    while (!(gen_valid && gen_word[31:25] == '0) && words < 4000) begin
      @(posedge ck500);
      #0.5 words++;
    end
    expect_equal("a PRBS-31 word with its newest 7 bits zero", gen_word[31:25] == '0, 1);
    @(posedge ck500);
    #0.5 poly31 = 1'b0;
    far = 2'd1;
    expect_equal("the copy is in the stuck state of PRBS-7", dut.aligned.ref_history[30:24], 0);
    @(posedge ck500);
    #0.5 expect_equal("lock dropped one word after the change", chk_locked, 0);
    locked_cycles(400, locked);
    expect_equal("cycles locked of 400 after the change", locked, 0);

    $display("tb_prbs: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "tb_prbs failed");
    $finish;
  end

endmodule
