`timescale 1ns / 1ps

module tb_reset;

  logic        ck500 = 1'b0, ck1g = 1'b0, ck2i = 1'b0;
  logic        rst_n = 1'b0;
  logic [31:0] reg_rdata;
  logic [7:0]  dm, dp, pu_code, pd_code, rep_pu, rep_pd, fe_level;
  logic [4:0]  post_seg;
  logic        idle, rep_en, rep_mode, rep_pu_half, rep_pd_half, cmp_en, cmp_swap;
  logic        train_busy, train_done, cal_fail;

  always #0.25 ck2i = !ck2i;
  always #0.5 ck1g = !ck1g;
  always #1 ck500 = !ck500;

  tx_top dut (
      .ck500      (ck500),
      .ck1g       (ck1g),
      .ck2i       (ck2i),
      .rst_n      (rst_n),
      .reg_wr     (1'b0),
      .reg_addr   (6'd0),
      .reg_wdata  (32'd0),
      .reg_rdata  (reg_rdata),
      .dm         (dm),
      .dp         (dp),
      .idle       (idle),
      .post_seg   (post_seg),
      .pu_code    (pu_code),
      .pd_code    (pd_code),
      .rep_en     (rep_en),
      .rep_mode   (rep_mode),
      .rep_pu     (rep_pu),
      .rep_pd     (rep_pd),
      .rep_pu_half(rep_pu_half),
      .rep_pd_half(rep_pd_half),
      .cmp_en     (cmp_en),
      .cmp_swap   (cmp_swap),
      .cmp_out    (1'b0),
      .fe_valid   (1'b0),
      .fe_d       (32'd0),
      .fe_e       (32'd0),
      .fe_level   (fe_level),
      .train_busy (train_busy),
      .train_done (train_done),
      .cal_fail   (cal_fail)
  );

  // every output bit of tx_top
  wire [102:0] outputs = {reg_rdata, dm, dp, idle, post_seg, pu_code, pd_code, rep_en, rep_mode,
                          rep_pu, rep_pd, rep_pu_half, rep_pd_half, cmp_en, cmp_swap, fe_level,
                          train_busy, train_done, cal_fail};

  // a bit counts once if it is X or Z at any sample
  logic [102:0] unknown = '0;

  task automatic sample();
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  int count;

  // samples while reset is held, just after its release, and once the synchronisers and the
  // serialiser have flushed
  initial begin
    #10.1 sample();
    #10 rst_n = 1'b1;
    #0.3 sample();
    #20 sample();
    #100 sample();
    count = 0;
    for (int i = 0; i < $bits(outputs); i++) count += int'(unknown[i]);
    $display("output bits checked: %0d at 4 samples", $bits(outputs));
    $display("reset_unknown_outputs = %0d", count);
    $finish;
  end

endmodule
