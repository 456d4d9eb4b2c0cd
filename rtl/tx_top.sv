module tx_top (
    input  logic        ck500,
    input  logic        ck1g,
    input  logic        ck2i,
    input  logic        rst_n,
    input  logic        reg_wr,
    input  logic [5:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    output logic [31:0] reg_rdata,
    output logic [7:0]  dm,
    output logic [7:0]  dp,
    output logic        idle,
    output logic [4:0]  post_seg,
    output logic [7:0]  pu_code,
    output logic [7:0]  pd_code,
    output logic        rep_en,
    output logic        rep_mode,
    output logic [7:0]  rep_pu,
    output logic [7:0]  rep_pd,
    output logic        rep_pu_half,
    output logic        rep_pd_half,
    output logic        cmp_en,
    output logic        cmp_swap,
    input  logic        cmp_out,
    input  logic        fe_valid,
    input  logic [31:0] fe_d,
    input  logic [31:0] fe_e,
    output logic [7:0]  fe_level,
    output logic        train_busy,
    output logic        train_done,
    output logic        cal_fail
);

  localparam int POST_MAX = 23;

  // reset synchronisers, one pair per domain
  logic [1:0] sync500;
  logic [1:0] sync1g;
  logic [1:0] sync2;
  logic       rst500_n;

  always_ff @(posedge ck500 or negedge rst_n) begin
    if (!rst_n) sync500 <= '0;
    else sync500 <= {sync500[0], 1'b1};
  end

  always_ff @(posedge ck1g or negedge rst_n) begin
    if (!rst_n) sync1g <= '0;
    else sync1g <= {sync1g[0], 1'b1};
  end

  always_ff @(posedge ck2i or negedge rst_n) begin
    if (!rst_n) sync2 <= '0;
    else sync2 <= {sync2[0], 1'b1};
  end

  assign rst500_n = sync500[1];

  // registers
  logic              cmd_cold, cmd_warm, cmd_cal, ctrl_idle, prbs31, inject, chk_clear;
  logic [7:0]        code_pu, code_pd;
  logic [4:0]        code_post;
  logic              store_cal, store_post, wake;
  logic [7:0]        level, wait_cycles, settle;
  logic [5:0]        cap_cold, cap_warm;
  logic [7:0][4:0]   presets;
  logic [15:0]       timeout_cal, timeout_lock, timeout_preset, timeout_refine, timeout_warm;
  logic [14:0][31:0] readback;

  // sequencer
  logic        cal_start, cal_stop, cal_done, cal_failed, cal_busy;
  logic        relock, locked;
  logic        ffe_cold, ffe_warm, ffe_stop, ffe_active, ffe_refining, ffe_finished, ffe_capped;
  logic [5:0]  ffe_cap;
  logic [7:0]  ffe_level_start, ffe_level;
  logic [4:0]  ffe_code;
  logic        busy, done, last_warm, trained;
  logic [3:0]  end_reason;
  logic [2:0]  state_code;
  logic [31:0] run_cycles;
  logic [7:0]  trained_level;

  // calibration results
  logic [7:0] found_pu, found_pd, pu_pass_a, pu_pass_b, pd_pass_a, pd_pass_b;
  logic       pu_valid, pd_valid;

  // training results
  logic [7:0][12:0] fom;
  logic [2:0]       best;
  logic [5:0]       steps;
  logic [7:0]       windows;
  logic [15:0]      post_sum, level_sum;

  // checker
  logic [15:0] chk_errors;
  logic [31:0] chk_ref;
  logic        chk_ref_valid;

  always_comb begin
    readback     = '0;
    readback[0]  = {14'b0, pd_valid, pu_valid, found_pd, found_pu};
    readback[1]  = {16'b0, pu_pass_b, pu_pass_a};
    readback[2]  = {16'b0, pd_pass_b, pd_pass_a};
    readback[3]  = {windows, 2'b0, steps, ffe_level, 3'b0, ffe_code};
    readback[4]  = run_cycles;
    readback[5]  = {15'b0, locked, chk_errors};
    readback[6]  = {level_sum, post_sum};
    for (int i = 0; i < 8; i++) readback[7+i] = {19'b0, fom[i]};
  end

  tx_regs regs (
      .ck500         (ck500),
      .rst500_n      (rst500_n),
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
      .store_cal     (store_cal),
      .found_pu      (found_pu),
      .found_pd      (found_pd),
      .store_post    (store_post),
      .found_post    (ffe_code),
      .wake          (wake),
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
      .done          (done),
      .cal_fail      (cal_fail),
      .locked        (locked),
      .last_warm     (last_warm),
      .end_reason    (end_reason),
      .state         (state_code),
      .best          (best),
      .readback      (readback)
  );

  tx_train train (
      .ck500          (ck500),
      .rst500_n       (rst500_n),
      .cmd_cold       (cmd_cold),
      .cmd_warm       (cmd_warm),
      .cmd_cal        (cmd_cal),
      .timeout_cal    (timeout_cal),
      .timeout_lock   (timeout_lock),
      .timeout_preset (timeout_preset),
      .timeout_refine (timeout_refine),
      .timeout_warm   (timeout_warm),
      .wait_cycles    (wait_cycles),
      .cap_cold       (cap_cold),
      .cap_warm       (cap_warm),
      .level_register (level),
      .cal_start      (cal_start),
      .cal_stop       (cal_stop),
      .cal_done       (cal_done),
      .cal_failed     (cal_failed),
      .store_cal      (store_cal),
      .relock         (relock),
      .locked         (locked),
      .ffe_cold       (ffe_cold),
      .ffe_warm       (ffe_warm),
      .ffe_stop       (ffe_stop),
      .ffe_cap        (ffe_cap),
      .ffe_level_start(ffe_level_start),
      .ffe_refining   (ffe_refining),
      .ffe_finished   (ffe_finished),
      .ffe_capped     (ffe_capped),
      .ffe_level      (ffe_level),
      .store_post     (store_post),
      .wake           (wake),
      .busy           (busy),
      .done           (done),
      .cal_fail       (cal_fail),
      .last_warm      (last_warm),
      .end_reason     (end_reason),
      .state_code     (state_code),
      .run_cycles     (run_cycles),
      .trained_level  (trained_level),
      .trained        (trained)
  );

  tx_zcal zcal (
      .ck500      (ck500),
      .rst500_n   (rst500_n),
      .start      (cal_start),
      .stop       (cal_stop),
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
      .busy       (cal_busy),
      .done       (cal_done),
      .fail       (cal_failed),
      .pu_code    (found_pu),
      .pd_code    (found_pd),
      .pu_valid   (pu_valid),
      .pd_valid   (pd_valid),
      .pu_pass_a  (pu_pass_a),
      .pu_pass_b  (pu_pass_b),
      .pd_pass_a  (pd_pass_a),
      .pd_pass_b  (pd_pass_b)
  );

  // far-end returns, registered on entry; the error word is delayed once more to meet the
  // checker's aligned copy of the same UIs
  logic        fe_valid_q;
  logic [31:0] fe_d_q;
  logic [31:0] fe_e_q;
  logic [31:0] fe_e_aligned;

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      fe_valid_q   <= 1'b0;
      fe_d_q       <= '0;
      fe_e_q       <= '0;
      fe_e_aligned <= '0;
    end else begin
      fe_valid_q   <= fe_valid;
      fe_d_q       <= fe_d;
      fe_e_q       <= fe_e;
      fe_e_aligned <= fe_e_q;
    end
  end

  tx_ffe ffe (
      .ck500       (ck500),
      .rst500_n    (rst500_n),
      .start_cold  (ffe_cold),
      .start_warm  (ffe_warm),
      .stop        (ffe_stop),
      .presets     (presets),
      .level_preset(level),
      .level_start (ffe_level_start),
      .code_start  (code_post),
      .wait_cycles (wait_cycles),
      .cap         (ffe_cap),
      .d_word      (chk_ref),
      .e_word      (fe_e_aligned),
      .word_valid  (chk_ref_valid),
      .active      (ffe_active),
      .refining    (ffe_refining),
      .post_code   (ffe_code),
      .level       (ffe_level),
      .finished    (ffe_finished),
      .capped      (ffe_capped),
      .fom         (fom),
      .best        (best),
      .steps       (steps),
      .windows     (windows),
      .post_sum    (post_sum),
      .level_sum   (level_sum)
  );

  // data path
  logic [31:0] gen_word;
  logic        gen_valid;
  logic        data_valid;

  tx_prbs prbs (
      .ck500        (ck500),
      .rst500_n     (rst500_n),
      .poly31       (prbs31),
      .inject       (inject),
      .gen_word     (gen_word),
      .gen_valid    (gen_valid),
      .chk_word     (fe_d_q),
      .chk_valid    (fe_valid_q),
      .chk_clear    (chk_clear),
      .chk_relock   (relock),
      .chk_hold     (ffe_active),
      .chk_errors   (chk_errors),
      .chk_locked   (locked),
      .chk_ref      (chk_ref),
      .chk_ref_valid(chk_ref_valid)
  );

  tx_ser ser (
      .ck500     (ck500),
      .ck1g      (ck1g),
      .ck2i      (ck2i),
      .rst500_n  (rst500_n),
      .rst1g_n   (sync1g[1]),
      .rst2_n    (sync2[1]),
      .word      (gen_word),
      .word_valid(gen_valid),
      .dm        (dm),
      .dp        (dp),
      .dvalid    (data_valid)
  );

  // driver and slicer controls
  // The post code is limited once more at the decode, so no path can drive a code above 23.
  function automatic logic [4:0] post_decode(input logic [4:0] code);
    logic [4:0] limited;
    logic       upper, middle;
    limited = code > 5'(POST_MAX) ? 5'(POST_MAX) : code;
    upper   = limited >= 5'd16;
    middle  = limited >= 5'd8;
    return {upper, middle, limited[2:0]};
  endfunction

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      idle     <= 1'b1;
      post_seg <= '0;
      pu_code  <= 8'd81;
      pd_code  <= 8'd81;
      fe_level <= 8'd50;
    end else begin
      idle     <= ctrl_idle;
      post_seg <= post_decode(ffe_active ? ffe_code : code_post);
      pu_code  <= code_pu;
      pd_code  <= code_pd;
      fe_level <= ffe_active ? ffe_level : trained ? trained_level : level;
    end
  end

  assign train_busy = busy;
  assign train_done = done;

  /* verilator lint_off UNUSEDSIGNAL */
  logic unused;
  assign unused = ^{cal_busy, data_valid};
  /* verilator lint_on UNUSEDSIGNAL */

endmodule
