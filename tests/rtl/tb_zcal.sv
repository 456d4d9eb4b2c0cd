`timescale 1ns / 1ps

module tb_zcal;

  logic       ck500 = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       stop = 1'b0;
  logic [7:0] settle = 8'd32;
  logic       cmp_out;

  logic       rep_en, rep_mode, rep_pu_half, rep_pd_half, cmp_en, cmp_swap;
  logic [7:0] rep_pu, rep_pd;
  logic       busy, done, fail, pu_valid, pd_valid;
  logic [7:0] pu_code, pd_code, pu_pass_a, pu_pass_b, pd_pass_a, pd_pass_b;

  always #1 ck500 = !ck500;

  tx_zcal dut (
      .ck500      (ck500),
      .rst500_n   (rst_n),
      .start      (start),
      .stop       (stop),
      .settle     (settle),
      .rep_en     (rep_en),
      .rep_mode   (rep_mode),
      .rep_pu     (rep_pu),
      .rep_pd     (rep_pd),
      .rep_pu_half(rep_pu_half),
      .rep_pd_half(rep_pd_half),
      .cmp_en     (cmp_en),
      .cmp_swap   (cmp_swap),
      .cmp_out    (cmp_out),
      .busy       (busy),
      .done       (done),
      .fail       (fail),
      .pu_code    (pu_code),
      .pd_code    (pd_code),
      .pu_valid   (pu_valid),
      .pd_valid   (pd_valid),
      .pu_pass_a  (pu_pass_a),
      .pu_pass_b  (pu_pass_b),
      .pd_pass_a  (pd_pass_a),
      .pd_pass_b  (pd_pass_b)
  );

  // replica and comparator
  // Targets are in tenths of a code; the comparator's offset is folded into a separate target
  // for each pass. A leg group at code c with its half leg on stands at c + 0.5.
  int target_pu_a, target_pu_b, target_pd_a, target_pd_b;
  int applied;
  int target;
  logic too_weak;

  always_comb begin
    applied = rep_mode ? 10 * int'(rep_pd) + 5 * int'(rep_pd_half)
                       : 10 * int'(rep_pu) + 5 * int'(rep_pu_half);
    if (!rep_mode) target = cmp_swap ? target_pu_b : target_pu_a;
    else target = cmp_swap ? target_pd_b : target_pd_a;
    too_weak = applied < target;
    // unswapped: 1 when the node is above the tap; a weak pull-up leaves zq low, a weak
    // pull-down leaves ri high
    cmp_out = (rep_mode ? too_weak : !too_weak) ^ cmp_swap;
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

  // trial codes applied at each decision, and whether every decision had its half leg on
  int trials[$];
  logic half_always;
  logic pu2_half_off;
  int pu2_code;

  always @(posedge ck500) begin
    if (cmp_en) begin
      trials.push_back(rep_mode ? int'(rep_pd) : int'(rep_pu));
      if (!(rep_mode ? rep_pd_half : rep_pu_half)) half_always = 1'b0;
      if (rep_mode) begin
        if (rep_pu_half) pu2_half_off = 1'b0;
        pu2_code = rep_pu;
      end
    end
  end

  task automatic calibrate(input int pu_a, input int pu_b, input int pd_a, input int pd_b);
    target_pu_a = pu_a;
    target_pu_b = pu_b;
    target_pd_a = pd_a;
    target_pd_b = pd_b;
    trials.delete();
    half_always = 1'b1;
    pu2_half_off = 1'b1;
    pu2_code = -1;
    @(negedge ck500) start = 1'b1;
    @(negedge ck500) start = 1'b0;
    fork
      begin
        wait (done === 1'b1);
        @(negedge ck500);
      end
      begin
        repeat (4000) @(negedge ck500);
        $display("FAIL calibration did not end");
        failures++;
      end
    join_any
    disable fork;
  endtask

  int expected_trials[] = '{127, 63, 95, 111, 103, 99, 101, 100};
  int elapsed;

  initial begin
    repeat (3) @(negedge ck500);
    rst_n = 1'b1;
    repeat (2) @(negedge ck500);

    // half-LSB trial: 100.3 rounds to 100 through trials at 127.5, 63.5, 95.5, 111.5, 103.5,
    // 99.5, 101.5 and 100.5; 100.6 gives 101 where a decision at the trial code gives 100
    elapsed = 0;
    fork
      begin
        calibrate(1003, 1006, 1003, 1006);
      end
      begin
        while (done !== 1'b1) begin
          @(negedge ck500);
          elapsed++;
        end
      end
    join
    for (int i = 0; i < 8; i++) expect_equal($sformatf("pu pass A trial %0d", i), trials[i], expected_trials[i]);
    expect_equal("every decision with the half leg on", half_always, 1);
    expect_equal("pu pass A", pu_pass_a, 100);
    expect_equal("pu pass B", pu_pass_b, 101);
    expect_equal("pu2 half leg off during pd", pu2_half_off, 1);
    expect_equal("pu2 at the pu code during pd", pu2_code, pu_code);
    expect_equal("fail", fail, 0);
    expect_equal("32 decisions", trials.size(), 32);
    // 32 decisions of 32 cycles and two means of 10 cycles each
    expect_equal("cycles", elapsed, 32 * 32 + 2 * 10 + 2);

    // rounded geometric mean, unequal passes in both orders
    // (64+10)(64+11) = 5550 = 74*75, sqrt 74.498, so 74 - 64 = 10 where the arithmetic mean
    // rounds to 11
    calibrate(103, 113, 113, 103);
    expect_equal("pu 10 then 11", pu_code, 10);
    expect_equal("pd 11 then 10", pd_code, 10);
    // (64+20)(64+200) = 22176, sqrt 148.92, so 149 - 64 = 85 where truncation gives 84
    calibrate(203, 1998, 1998, 203);
    expect_equal("pu pass A 20", pu_pass_a, 20);
    expect_equal("pu pass B 200", pu_pass_b, 200);
    expect_equal("pu 20 then 200", pu_code, 85);
    expect_equal("pd 200 then 20", pd_code, 85);
    // (64+40)(64+180) = 25376, sqrt 159.30, so 95
    calibrate(403, 1798, 1798, 403);
    expect_equal("pu 40 then 180", pu_code, 95);
    expect_equal("pd 180 then 40", pd_code, 95);
    expect_equal("valid", {pu_valid, pd_valid}, 3);

    // saturation at 0 in the first pass ends calibration at once
    calibrate(2, 1003, 1003, 1003);
    expect_equal("saturated at 0: fail", fail, 1);
    expect_equal("saturated at 0: pass A", pu_pass_a, 0);
    expect_equal("saturated at 0: no pu", pu_valid, 0);
    expect_equal("saturated at 0: 8 decisions", trials.size(), 8);

    // saturation at 255 in the pull-down's swapped pass
    calibrate(1003, 1003, 1003, 3000);
    expect_equal("saturated at 255: fail", fail, 1);
    expect_equal("saturated at 255: pd pass B", pd_pass_b, 255);
    expect_equal("saturated at 255: pu kept", pu_valid, 1);
    expect_equal("saturated at 255: no pd", pd_valid, 0);

    // the replica is released after calibration
    expect_equal("replica off", {rep_en, cmp_en, cmp_swap}, 0);

    $display("tb_zcal: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "tb_zcal failed");
    $finish;
  end

endmodule
