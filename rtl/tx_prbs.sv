module tx_prbs #(
    parameter int ERR_BITS = 16,
    parameter bit SELF_SYNC = 1'b0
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
    input  logic                chk_relock,
    input  logic                chk_hold,
    output logic [ERR_BITS-1:0] chk_errors,
    output logic                chk_locked,
    output logic [31:0]         chk_ref,
    output logic                chk_ref_valid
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

  function automatic logic [ERR_BITS-1:0] add_errors(input logic [ERR_BITS-1:0] total,
                                                      input logic [5:0] more);
    logic [ERR_BITS:0] sum;
    sum = {1'b0, total} + (ERR_BITS + 1)'(more);
    return sum[ERR_BITS] ? '1 : sum[ERR_BITS-1:0];
  endfunction

  if (SELF_SYNC) begin : self_sync

    // self-synchronising checker, used by the lane's word source
    // Each received word seeds the next prediction, so one wrong bit is counted once for itself
    // and once at each of the two taps.
    logic [30:0] chk_history;
    logic        chk_armed;
    logic [5:0]  word_errors;

    assign word_errors = count_ones(check_word(chk_history, chk_word, poly31));

    always_ff @(posedge ck500 or negedge rst500_n) begin
      if (!rst500_n) begin
        chk_history   <= '0;
        chk_armed     <= 1'b0;
        chk_errors    <= '0;
        chk_ref       <= '0;
        chk_ref_valid <= 1'b0;
      end else begin
        if (chk_valid) begin
          chk_history <= chk_word[31:1];
          chk_armed   <= 1'b1;
        end

        if (chk_clear) chk_errors <= '0;
        else if (chk_valid && chk_armed) chk_errors <= add_errors(chk_errors, word_errors);

        chk_ref       <= chk_word;
        chk_ref_valid <= chk_valid && chk_armed;
      end
    end

    assign chk_locked = chk_armed;

    /* verilator lint_off UNUSEDSIGNAL */
    logic unused_controls;
    assign unused_controls = chk_relock ^ chk_hold;
    /* verilator lint_on UNUSEDSIGNAL */

  end else begin : aligned

    // checker locked to the received stream
    // One received word seeds a free-running copy of the transmitted sequence, which is then
    // compared with every later word. A copy whose bits at the taps are all zero (the newest 7
    // for PRBS-7, all 31 for PRBS-31) is the stuck state of the recursion, which the generator
    // never sends, so it is dropped at the next word, with the lock, whether it came from the
    // seed or from a change of polynomial. Lock is taken when a window of 16 words holds at
    // most 16 errors and dropped above 128, a quarter of the bits, so that a wrong seed (half the
    // bits wrong) never holds it. While chk_hold is high the lock is not dropped, because the
    // copy runs free and keeps its alignment while a poor preset raises the error rate.
    localparam int WINDOW_WORDS = 16;
    localparam int LOCK_ERRORS = 16;
    localparam int LOSE_ERRORS = 128;

    logic [30:0] ref_history;
    logic        seeded;
    logic [31:0] ref_next;
    logic [5:0]  word_errors;
    logic [3:0]  window_count;
    logic [9:0]  window_errors;
    logic [9:0]  window_total;
    logic        copy_stuck;

    assign ref_next      = next_word(ref_history, poly31);
    assign word_errors   = count_ones(ref_next ^ chk_word);
    assign window_total  = window_errors + 10'(word_errors);
    assign copy_stuck    = poly31 ? ref_history == '0 : ref_history[30:24] == '0;

    always_ff @(posedge ck500 or negedge rst500_n) begin
      if (!rst500_n) begin
        ref_history   <= '0;
        seeded        <= 1'b0;
        chk_locked    <= 1'b0;
        window_count  <= '0;
        window_errors <= '0;
        chk_errors    <= '0;
        chk_ref       <= '0;
        chk_ref_valid <= 1'b0;
      end else begin
        chk_ref_valid <= 1'b0;

        if (chk_relock) begin
          seeded     <= 1'b0;
          chk_locked <= 1'b0;
        end else if (chk_valid && !seeded) begin
          ref_history   <= chk_word[31:1];
          seeded        <= 1'b1;
          window_count  <= '0;
          window_errors <= '0;
        end else if (chk_valid && copy_stuck) begin
          seeded     <= 1'b0;
          chk_locked <= 1'b0;
        end else if (chk_valid) begin
          ref_history   <= ref_next[31:1];
          chk_ref       <= ref_next;
          chk_ref_valid <= chk_locked;
          window_count  <= window_count + 4'd1;
          window_errors <= window_total;
          if (window_count == 4'(WINDOW_WORDS - 1)) begin
            window_errors <= '0;
            if (!chk_locked && window_total <= 10'(LOCK_ERRORS)) chk_locked <= 1'b1;
            else if (!chk_locked || (window_total > 10'(LOSE_ERRORS) && !chk_hold)) begin
              seeded     <= 1'b0;
              chk_locked <= 1'b0;
            end
          end
        end

        if (chk_clear) chk_errors <= '0;
        else if (chk_valid && seeded && chk_locked && !chk_relock)
          chk_errors <= add_errors(chk_errors, word_errors);
      end
    end

  end

endmodule
