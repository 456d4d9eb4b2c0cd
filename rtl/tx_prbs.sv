module tx_prbs #(
    parameter int ERR_BITS = 16
) (
    input  logic                ck500,
    input  logic                rst500_n,
    input  logic                poly31,
    input  logic                inject,
    output logic [31:0]         gen_word,
    output logic                gen_valid,
    input  logic [31:0]         chk_word,
    input  logic                chk_valid,
    input  logic                chk_clear,
    output logic [ERR_BITS-1:0] chk_errors
);

  localparam logic [30:0] SEED = '1;

  // history[30] is the newest bit, bit 0 of a word is the oldest
  function automatic logic [31:0] next_word(input logic [30:0] history, input logic long_poly);
    logic [62:0] stream;
    stream = {32'b0, history};
    for (int i = 0; i < 32; i++) begin
      if (long_poly) stream[31+i] = stream[i] ^ stream[i+3];
      else stream[31+i] = stream[i+24] ^ stream[i+25];
    end
    return stream[62:31];
  endfunction

  function automatic logic [31:0] check_word(input logic [30:0] history, input logic [31:0] word,
                                             input logic long_poly);
    logic [62:0] stream;
    logic [31:0] error;
    stream = {word, history};
    for (int i = 0; i < 32; i++) begin
      if (long_poly) error[i] = stream[31+i] ^ stream[i] ^ stream[i+3];
      else error[i] = stream[31+i] ^ stream[i+24] ^ stream[i+25];
    end
    return error;
  endfunction

  function automatic logic [5:0] count_ones(input logic [31:0] bits);
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 32; i++) total = total + 6'(bits[i]);
    return total;
  endfunction

  // generator
  logic [30:0] gen_history;
  logic [31:0] gen_next;
  logic        inject_q;
  logic        stuck7;

  // a switch from PRBS-31 can leave seven zeros in the PRBS-7 taps, which would hold the
  // generator at zero, so the seed is reloaded in that case
  assign stuck7   = !poly31 && gen_history[30:24] == '0;
  assign gen_next = next_word(stuck7 ? SEED : gen_history, poly31);

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      gen_history <= SEED;
      gen_word    <= '0;
      gen_valid   <= 1'b0;
      inject_q    <= 1'b0;
    end else begin
      gen_history <= gen_next[31:1];
      gen_word    <= gen_next ^ {31'b0, inject && !inject_q};
      gen_valid   <= 1'b1;
      inject_q    <= inject;
    end
  end

  // self-synchronising checker
  logic [30:0] chk_history;
  logic        chk_armed;
  logic [5:0]  word_errors;
  logic [ERR_BITS:0] error_sum;

  assign word_errors = count_ones(check_word(chk_history, chk_word, poly31));
  assign error_sum   = {1'b0, chk_errors} + (ERR_BITS + 1)'(word_errors);

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      chk_history <= '0;
      chk_armed   <= 1'b0;
      chk_errors  <= '0;
    end else begin
      if (chk_valid) begin
        chk_history <= chk_word[31:1];
        chk_armed   <= 1'b1;
      end

      if (chk_clear) chk_errors <= '0;
      else if (chk_valid && chk_armed) chk_errors <= error_sum[ERR_BITS] ? '1 : error_sum[ERR_BITS-1:0];
    end
  end

endmodule
