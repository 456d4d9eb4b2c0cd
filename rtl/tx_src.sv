module tx_src #(
    parameter int ERR_BITS = 16
) (
    input  logic                ck500,
    input  logic                ck1g,
    input  logic                ck2i,
    input  logic                rst_n,
    input  logic                poly31,
    input  logic                inject,
    input  logic                bench_select,
    input  logic [31:0]         bench_word,
    output logic                bench_ready,
    input  logic [31:0]         chk_word,
    input  logic                chk_valid,
    input  logic                chk_clear,
    output logic [ERR_BITS-1:0] chk_errors,
    output logic [7:0]          dm,
    output logic [7:0]          dp,
    output logic                dvalid
);

  // reset synchronisers
  // One pair per domain, shared by the generator and the serialiser, so that both leave reset
  // on the same ck500 edge and the first word is never lost.
  logic [1:0] sync500;
  logic [1:0] sync1g;
  logic [1:0] sync2;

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

  // generator, checker and serialiser
  logic [31:0] gen_word;
  logic        gen_valid;

  /* verilator lint_off UNUSEDSIGNAL */
  logic        chk_locked;
  logic [31:0] chk_ref;
  logic        chk_ref_valid;
  /* verilator lint_on UNUSEDSIGNAL */

  tx_prbs #(
      .ERR_BITS (ERR_BITS),
      .SELF_SYNC(1'b1)
  ) prbs (
      .ck500     (ck500),
      .rst500_n  (sync500[1]),
      .poly31    (poly31),
      .inject    (inject),
      .gen_word  (gen_word),
      .gen_valid (gen_valid),
      .chk_word  (chk_word),
      .chk_valid (chk_valid),
      .chk_clear    (chk_clear),
      .chk_relock   (1'b0),
      .chk_hold     (1'b0),
      .chk_errors   (chk_errors),
      .chk_locked   (chk_locked),
      .chk_ref      (chk_ref),
      .chk_ref_valid(chk_ref_valid)
  );

  // bench words
  // A word is taken on every ck500 edge on which bench_ready was high before it, as the generator
  // takes its own, so both paths reach the serialiser with the same latency.
  logic [31:0] taken_word;
  logic        taken_valid;

  always_ff @(posedge ck500 or negedge rst_n) begin
    if (!rst_n) begin
      taken_word  <= '0;
      taken_valid <= 1'b0;
    end else begin
      taken_word  <= sync500[1] ? bench_word : '0;
      taken_valid <= sync500[1];
    end
  end

  assign bench_ready = sync500[1];

  tx_ser ser (
      .ck500     (ck500),
      .ck1g      (ck1g),
      .ck2i      (ck2i),
      .rst500_n  (sync500[1]),
      .rst1g_n   (sync1g[1]),
      .rst2_n    (sync2[1]),
      .word      (bench_select ? taken_word : gen_word),
      .word_valid(bench_select ? taken_valid : gen_valid),
      .dm        (dm),
      .dp        (dp),
      .dvalid    (dvalid)
  );

endmodule
