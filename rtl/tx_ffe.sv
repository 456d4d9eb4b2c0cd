module tx_ffe (
    input  logic              ck500,
    input  logic              rst500_n,
    input  logic              start_cold,
    input  logic              start_warm,
    input  logic              stop,

    // settings
    input  logic [7:0][4:0]   presets,
    input  logic [7:0]        level_preset,
    input  logic [7:0]        level_start,
    input  logic [4:0]        code_start,
    input  logic [7:0]        wait_cycles,
    input  logic [5:0]        cap,

    // far-end returns aligned to the transmitted bits, bit 0 the oldest
    input  logic [31:0]       d_word,
    input  logic [31:0]       e_word,
    input  logic              word_valid,

    output logic              active,
    output logic              refining,
    output logic [4:0]        post_code,
    output logic [7:0]        level,
    output logic              finished,
    output logic              capped,
    output logic [7:0][12:0]  fom,
    output logic [2:0]        best,
    output logic [5:0]        steps,
    output logic [7:0]        windows,
    output logic [15:0]       post_sum,
    output logic [15:0]       level_sum
);

  localparam int PRESET_WORDS = 128;
  localparam int REFINE_WORDS = 64;
  localparam int REFINE_BITS = 32 * REFINE_WORDS;
  localparam int DEAD_ZONE = 136;
  localparam int POST_MAX = 23;
  localparam int LEVEL_STEP_COLD = 8;
  localparam int LEVEL_STEP_WARM = 1;
  localparam int LEVEL_STEP_MAX = 32;

  function automatic logic [5:0] count_ones(input logic [31:0] bits);
    logic [5:0] total;
    total = '0;
    for (int i = 0; i < 32; i++) total = total + 6'(bits[i]);
    return total;
  endfunction

  // per-word counts
  // inside: e_k*d_k < 0, the sample lies inside the level
  // agree: e_k*d_(k-1) > 0, a term of the post-cursor sum
  logic        d_last;
  logic [5:0]  inside_word;
  logic [5:0]  agree_word;
  logic        count_valid;

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      d_last      <= 1'b0;
      inside_word <= '0;
      agree_word  <= '0;
      count_valid <= 1'b0;
    end else begin
      count_valid <= word_valid;
      if (word_valid) begin
        inside_word <= count_ones(e_word ^ d_word);
        agree_word  <= count_ones(~(e_word ^ {d_word[30:0], d_last}));
        d_last      <= d_word[31];
      end
    end
  end

  // window sums
  typedef enum logic [1:0] {
    IDLE,
    WAIT,
    COUNT
  } phase_t;

  phase_t      phase;
  logic [2:0]  preset_index;
  logic [7:0]  timer;
  logic [7:0]  word_count;
  logic [12:0] inside_count;
  logic [12:0] agree_count;
  logic [12:0] inside_total;
  logic [12:0] agree_total;
  logic        window_end;

  assign inside_total = inside_count + 13'(inside_word);
  assign agree_total  = agree_count + 13'(agree_word);
  assign window_end   = phase == COUNT && count_valid &&
                        word_count == 8'((refining ? REFINE_WORDS : PRESET_WORDS) - 1);

  // refinement decisions
  // The post sum is the window sum of e_k*d_(k-1), the level sum that of e_k*d_k, each over
  // 2048 bits; a sum within the dead zone of 3*sqrt(2048) holds.
  logic signed [13:0] post_total;
  logic signed [13:0] level_total;
  logic               want_up, want_down;
  logic               post_up, post_down, move, level_up, level_down;
  logic [1:0]         last_step;
  logic               settled;
  logic               bracketed;
  logic [12:0]        post_magnitude;
  logic [12:0]        left_magnitude;
  logic               post_turn;
  logic               step_back;
  logic [1:0]         other_side;
  logic               bracket_valid;
  logic [4:0]         bracket_code;
  logic [1:0]         bracket_side;
  logic [4:0]         warm_code;
  logic [5:0]         level_step;
  logic [5:0]         step_next;
  logic [1:0]         last_direction;
  logic               turning;
  logic               turned;
  logic               level_settled;
  logic               level_fixed;
  logic [8:0]         level_raised;
  logic [8:0]         level_lowered;
  logic [7:0]         level_next;
  logic               level_moved;
  logic               held;
  logic               held_before;

  assign post_total  = 14'(2) * $signed({1'b0, agree_total}) - 14'(REFINE_BITS);
  assign level_total = 14'(REFINE_BITS) - 14'(2) * $signed({1'b0, inside_total});
  assign want_up     = post_total > 14'(DEAD_ZONE);
  assign want_down   = post_total < -14'(DEAD_ZONE);
  assign post_up     = want_up && !settled && !post_turn && post_code < 5'(POST_MAX);
  assign post_down   = want_down && !settled && !post_turn && post_code > 5'd0;
  assign move        = post_up || post_down;

  // post code bracket
  // A sum that asks to reverse the last step brackets the zero-forced code between two
  // neighbours. The code then settles on the one whose sum was smaller and moves no more in the
  // run, because both sums can lie outside the dead zone (a slicer phase away from the best, or
  // the few distinct samples of PRBS-7), and the code would dither until the cap or the time-out.
  assign post_magnitude = post_total < 0 ? 13'(-post_total) : 13'(post_total);
  assign post_turn      = !settled && ((want_up && last_step == 2'b10) ||
                                       (want_down && last_step == 2'b01));
  assign step_back      = post_turn && post_magnitude > left_magnitude;

  // A run that ends done keeps its bracket for the next warm run from the same code, which
  // starts as if it had just stepped in from the other side: a sum that asks to go back there
  // settles at once, without the step and the level's new walk that a fresh bracket costs.
  assign warm_code = code_start > 5'(POST_MAX) ? 5'(POST_MAX) : code_start;

  assign level_up    = !level_fixed && level_total > 14'(DEAD_ZONE);
  assign level_down  = !level_fixed && level_total < -14'(DEAD_ZONE);

  // level step
  // The step doubles while the level runs one way, until its first turn, and halves at every
  // turn. It never grows again after a turn, because a step that doubles back after a halving
  // overshoots on both sides of the amplitude for ever.
  assign turning = (level_up && last_direction == 2'b10) || (level_down && last_direction == 2'b01);

  always_comb begin
    step_next = level_step;
    if (turning) step_next = level_step > 6'd1 ? level_step >> 1 : 6'd1;
    else if (!turned && last_direction != 2'b00 && (level_up || level_down))
      step_next = level_step < 6'(LEVEL_STEP_MAX) ? level_step << 1 : 6'(LEVEL_STEP_MAX);
  end

  assign level_raised  = 9'(level) + 9'(step_next);
  assign level_lowered = 9'(level) - 9'(step_next);
  assign level_next = level_up ? (level_raised[8] ? 8'd255 : level_raised[7:0]) :
                      level_down ? ($signed(level_lowered) < 9'sd1 ? 8'd1 : level_lowered[7:0]) :
                      level;

  // level with the post code
  // Of the driver's 64 units, 64 - K send the bit and K the inverted bit before it, so the far
  // end's mean amplitude is in proportion to 64 - K. A step of the code up or down (a step back
  // included) moves the level with it by level/(64 - K) at the code K it leaves, so that the
  // level need not walk after the amplitude. The quotient is level times 16384/(64 - K) from a
  // ROM of 9 bits, rounded to the nearest mV with an exact half rounded down.
  function automatic logic [8:0] weight_reciprocal(input logic [4:0] code);
    return 9'((16384 + (64 - int'(code)) / 2) / (64 - int'(code)));
  endfunction

  logic [16:0] level_share;
  logic [2:0]  level_follow;
  logic        code_rises, code_falls;
  logic [8:0]  level_followed;
  logic [7:0]  level_new;

  assign level_share    = 17'(level) * 17'(weight_reciprocal(post_code)) + 17'(8192);
  assign level_follow   = 3'(level_share >> 14);
  assign code_rises     = post_up || (step_back && last_step == 2'b10);
  assign code_falls     = post_down || (step_back && last_step == 2'b01);
  assign level_followed = code_rises ? 9'(level_next) - 9'(level_follow) :
                          code_falls ? 9'(level_next) + 9'(level_follow) : 9'(level_next);
  assign level_new      = level_followed[8] ? (code_rises ? 8'd1 : 8'd255) :
                          level_followed[7:0] == 8'd0 ? 8'd1 : level_followed[7:0];
  // A level that turns at the smallest step brackets the amplitude within 1 mV and counts as
  // held, since with little noise no level may give a sum inside the dead zone. It is then fixed
  // until the post code moves: with PRBS-7 and little noise the level sum at a level 1 mV from the
  // amplitude falls in and out of the dead zone from window to window, and a level that went on
  // moving by 1 mV would seldom hold twice in a row. A code step moves a fixed level with it and
  // starts a new walk from the 1 mV step.
  assign level_moved   = level_next != level;
  assign level_settled = turning && step_next == 6'd1;
  assign held          = !move && (!level_moved || level_settled);

  // preset choice, fewer samples inside is better and a tie keeps the earlier preset
  logic [12:0] best_count;
  logic        better;
  logic [2:0]  best_next;

  assign better    = preset_index == 3'd0 || inside_total < best_count;
  assign best_next = better ? preset_index : best;

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      phase          <= IDLE;
      refining       <= 1'b0;
      preset_index   <= '0;
      timer          <= '0;
      word_count     <= '0;
      inside_count   <= '0;
      agree_count    <= '0;
      post_code      <= '0;
      level          <= 8'd50;
      level_step     <= 6'(LEVEL_STEP_COLD);
      last_direction <= '0;
      turned         <= 1'b0;
      level_fixed    <= 1'b0;
      last_step      <= '0;
      settled        <= 1'b0;
      bracketed      <= 1'b0;
      left_magnitude <= '0;
      other_side     <= '0;
      bracket_valid  <= 1'b0;
      bracket_code   <= '0;
      bracket_side   <= '0;
      held_before    <= 1'b0;
      finished       <= 1'b0;
      capped         <= 1'b0;
      fom            <= '0;
      best           <= '0;
      best_count     <= '0;
      steps          <= '0;
      windows        <= '0;
      post_sum       <= '0;
      level_sum      <= '0;
    end else begin
      finished <= 1'b0;

      case (phase)
        IDLE: begin
          if (start_cold) begin
            phase        <= WAIT;
            refining     <= 1'b0;
            preset_index <= '0;
            post_code    <= presets[0];
            level        <= level_preset;
            fom          <= '0;
            best         <= '0;
          end else if (start_warm) begin
            // the lock state has already waited out the returns of the stored codes
            phase        <= COUNT;
            refining     <= 1'b1;
            post_code    <= code_start > 5'(POST_MAX) ? 5'(POST_MAX) : code_start;
            level        <= level_start;
          end
          timer          <= '0;
          word_count     <= '0;
          inside_count   <= '0;
          agree_count    <= '0;
          level_step     <= start_warm && !start_cold ? 6'(LEVEL_STEP_WARM) : 6'(LEVEL_STEP_COLD);
          last_direction <= '0;
          turned         <= 1'b0;
          level_fixed    <= 1'b0;
          settled        <= 1'b0;
          if (start_warm && !start_cold && bracket_valid && bracket_code == warm_code) begin
            bracketed      <= 1'b1;
            other_side     <= bracket_side;
            last_step      <= ~bracket_side;
            left_magnitude <= '1;
          end else begin
            bracketed      <= 1'b0;
            last_step      <= '0;
            left_magnitude <= '0;
          end
          held_before    <= 1'b0;
          if (start_cold || start_warm) begin
            capped  <= 1'b0;
            steps   <= '0;
            windows <= '0;
          end
        end

        WAIT: begin
          timer <= timer + 8'd1;
          if (timer >= wait_cycles - 8'd1) begin
            phase        <= COUNT;
            timer        <= '0;
            word_count   <= '0;
            inside_count <= '0;
            agree_count  <= '0;
          end
        end

        COUNT: begin
          if (count_valid) begin
            word_count   <= word_count + 8'd1;
            inside_count <= inside_total;
            agree_count  <= agree_total;
          end

          if (window_end && !refining) begin
            fom[preset_index] <= inside_total;
            best              <= best_next;
            if (better) best_count <= inside_total;
            phase <= WAIT;
            if (preset_index != 3'd7) begin
              preset_index <= preset_index + 3'd1;
              post_code    <= presets[preset_index+3'd1];
            end else begin
              refining  <= 1'b1;
              post_code <= presets[best_next];
            end
          end

          if (window_end && refining) begin
            post_sum    <= 16'(post_total);
            level_sum   <= 16'(level_total);
            windows     <= windows == 8'd255 ? windows : windows + 8'd1;
            held_before <= held;
            word_count   <= '0;
            inside_count <= '0;
            agree_count  <= '0;

            if (move && steps == cap) begin
              phase    <= IDLE;
              finished <= 1'b1;
              capped   <= 1'b1;
            end else if (held && held_before && !step_back) begin
              phase         <= IDLE;
              finished      <= 1'b1;
              bracket_valid <= bracketed || post_turn;
              bracket_code  <= post_code;
              bracket_side  <= post_turn ? ~last_step : other_side;
            end else begin
              if (post_up) post_code <= post_code + 5'd1;
              if (post_down) post_code <= post_code - 5'd1;
              if (move) begin
                steps          <= steps + 6'd1;
                last_step      <= post_up ? 2'b01 : 2'b10;
                left_magnitude <= post_magnitude;
                bracketed      <= 1'b0;
              end
              if (post_turn) begin
                settled    <= 1'b1;
                bracketed  <= 1'b1;
                other_side <= step_back ? last_step : ~last_step;
              end
              if (step_back) post_code <= last_step == 2'b01 ? post_code - 5'd1 : post_code + 5'd1;
              level <= level_new;
              if (level_up || level_down) begin
                level_step     <= step_next;
                last_direction <= level_up ? 2'b01 : 2'b10;
                if (turning) turned <= 1'b1;
              end
              if (move || step_back) begin
                level_fixed <= 1'b0;
                if (level_fixed) begin
                  level_step     <= 6'(LEVEL_STEP_WARM);
                  last_direction <= '0;
                  turned         <= 1'b0;
                end
              end else if (level_settled) level_fixed <= 1'b1;
              if (move || step_back || level_moved) phase <= WAIT;
            end
          end
        end

        default: phase <= IDLE;
      endcase

      if (stop) phase <= IDLE;
    end
  end

  assign active = phase != IDLE;

endmodule
