`timescale 1ns / 1ps

module tb_regs;

  logic        ck500 = 1'b0;
  logic        rst_n = 1'b0;
  logic        reg_wr = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [31:0] reg_rdata;
  logic        busy = 1'b0;
  logic        store_post = 1'b0;
  logic [4:0]  found_post = '0;

  logic              cmd_cold, cmd_warm, cmd_cal, ctrl_idle, prbs31, inject, chk_clear;
  logic [7:0]        code_pu, code_pd, level, wait_cycles, settle;
  logic [4:0]        code_post;
  logic [5:0]        cap_cold, cap_warm;
  logic [7:0][4:0]   presets;
  logic [15:0]       timeout_cal, timeout_lock, timeout_preset, timeout_refine, timeout_warm;
  logic [14:0][31:0] readback;

  always #1 ck500 = !ck500;

  for (genvar i = 0; i < 15; i++) assign readback[i] = 32'h1000 + 32'(i);

  tx_regs dut (
      .ck500         (ck500),
      .rst500_n      (rst_n),
      .reg_wr        (reg_wr),
      .reg_addr      (reg_addr),
      .reg_wdata     (reg_wdata),
      .reg_rdata     (reg_rdata),
      .cmd_cold      (cmd_cold),
      .cmd_warm      (cmd_warm),
      .cmd_cal       (cmd_cal),
      .ctrl_idle     (ctrl_idle),
      .prbs31        (prbs31),
      .inject        (inject),
      .chk_clear     (chk_clear),
      .code_pu       (code_pu),
      .code_pd       (code_pd),
      .code_post     (code_post),
      .store_cal     (1'b0),
      .found_pu      (8'd0),
      .found_pd      (8'd0),
      .store_post    (store_post),
      .found_post    (found_post),
      .wake          (1'b0),
      .level         (level),
      .wait_cycles   (wait_cycles),
      .settle        (settle),
      .cap_cold      (cap_cold),
      .cap_warm      (cap_warm),
      .presets       (presets),
      .timeout_cal   (timeout_cal),
      .timeout_lock  (timeout_lock),
      .timeout_preset(timeout_preset),
      .timeout_refine(timeout_refine),
      .timeout_warm  (timeout_warm),
      .busy          (busy),
      .done          (1'b0),
      .cal_fail      (1'b0),
      .locked        (1'b0),
      .last_warm     (1'b0),
      .end_reason    (4'd0),
      .state         (3'd0),
      .best          (3'd0),
      .readback      (readback)
  );

  int failures = 0;
  int checks = 0;

  task automatic expect_equal(input string what, input longint got, input longint want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s: got 0x%0h, expected 0x%0h", what, got, want);
    end else $display("ok   %s = 0x%0h", what, got);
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

  task automatic expect_read(input string what, input logic [5:0] addr, input logic [31:0] want);
    logic [31:0] data;
    read(addr, data);
    expect_equal(what, data, want);
  endtask

  localparam logic [31:0] SATURATED = 32'h8, REFUSED = 32'h10;

  task automatic expect_flags(input string what, input logic [31:0] want);
    logic [31:0] data;
    read(6'h20, data);
    expect_equal({what, " flags"}, data & (SATURATED | REFUSED), want);
    write(6'h20, SATURATED | REFUSED);
  endtask

  int pulses;
  always @(posedge ck500) if (cmd_cold || cmd_warm || cmd_cal) pulses++;

  initial begin
    repeat (3) @(negedge ck500);
    rst_n = 1'b1;

    // reset values
    expect_read("CTRL reset", 6'h00, 32'h8);
    expect_read("CODES reset", 6'h01, 32'h5151);
    expect_read("LEVEL reset", 6'h02, 50);
    expect_read("WAIT reset", 6'h03, 64);
    expect_read("SETTLE reset", 6'h04, 32);
    expect_read("STEPCAP reset", 6'h05, 32'h0420);
    expect_read("PRESET0 reset", 6'h08, 2);
    expect_read("PRESET7 reset", 6'h0f, 23);
    expect_read("TO_CAL reset", 6'h10, 1536);
    expect_read("TO_WARM reset", 6'h14, 800);
    expect_read("TO_LOCK reset", 6'h11, 200);
    expect_read("STATUS reset", 6'h20, 32'h40);
    expect_read("read-back 0x21", 6'h21, 32'h1000);
    expect_read("read-back 0x2f", 6'h2f, 32'h100e);
    expect_read("unassigned 0x30", 6'h30, 0);

    // writes in range
    write(6'h01, 32'h00174c6b);
    expect_read("CODES in range", 6'h01, 32'h00174c6b);
    expect_equal("driven codes", {code_post, code_pd, code_pu}, {5'd23, 8'h4c, 8'h6b});
    write(6'h02, 77);
    expect_read("LEVEL in range", 6'h02, 77);
    expect_flags("in range", 0);

    // saturation
    write(6'h01, 32'h001e4c6b);
    expect_read("CODES post 30 saturates", 6'h01, 32'h00174c6b);
    expect_flags("post 30", SATURATED);
    write(6'h0b, 24);
    expect_read("PRESET3 24 saturates", 6'h0b, 23);
    expect_flags("preset 24", SATURATED);
    write(6'h02, 0);
    expect_read("LEVEL 0 saturates", 6'h02, 1);
    expect_flags("level 0", SATURATED);
    write(6'h02, 300);
    expect_read("LEVEL 300 saturates", 6'h02, 255);
    write(6'h03, 10);
    expect_read("WAIT 10 saturates", 6'h03, 50);
    write(6'h04, 2);
    expect_read("SETTLE 2 saturates", 6'h04, 8);
    write(6'h05, 32'h4000);
    expect_read("STEPCAP 0 and 64 saturate", 6'h05, 32'h3f01);
    write(6'h10, 70000);
    expect_read("TO_CAL 70000 saturates", 6'h10, 65535);
    write(6'h13, 5);
    expect_read("TO_REFINE 5 saturates", 6'h13, 16);
    expect_flags("after saturating writes", SATURATED);

    // refusal
    write(6'h21, 32'hffff);
    expect_read("read-only kept", 6'h21, 32'h1000);
    expect_flags("read-only", REFUSED);
    write(6'h3a, 32'hffff);
    expect_flags("unassigned", REFUSED);
    pulses = 0;
    write(6'h00, 32'h3);
    @(negedge ck500);
    expect_equal("COLD and WARM together give no command", pulses, 0);
    expect_flags("COLD and WARM", REFUSED);
    write(6'h00, 32'h1);
    @(negedge ck500);
    expect_equal("COLD alone gives one command", pulses, 1);
    expect_flags("COLD", 0);

    busy = 1'b1;
    write(6'h01, 32'h00055555);
    write(6'h00, 32'h2);
    write(6'h0c, 3);
    expect_read("CODES kept while busy", 6'h01, 32'h00174c6b);
    expect_read("PRESET4 kept while busy", 6'h0c, 14);
    expect_equal("no command while busy", pulses, 1);
    expect_flags("busy", REFUSED);
    busy = 1'b0;

    // the post code stored by a run never exceeds 23
    @(negedge ck500);
    found_post = 5'd31;
    store_post = 1'b1;
    @(negedge ck500);
    store_post = 1'b0;
    expect_equal("stored post limited", code_post, 23);

    // W1C leaves the other bits alone and clears only what is written
    write(6'h02, 0);
    write(6'h30, 0);
    write(6'h20, SATURATED);
    expect_flags("after clearing SATURATED only", REFUSED);

    $display("tb_regs: %0d checks, %0d failures", checks, failures);
    if (failures != 0) $fatal(1, "tb_regs failed");
    $finish;
  end

endmodule
