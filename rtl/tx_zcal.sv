module tx_zcal (
    input  logic       ck500,
    input  logic       rst500_n,
    input  logic       start,
    input  logic       stop,
    input  logic [7:0] settle,

    // replica and comparator
    output logic       rep_en,
    output logic       rep_mode,
    output logic [7:0] rep_pu,
    output logic [7:0] rep_pd,
    output logic       rep_pu_half,
    output logic       rep_pd_half,
    output logic       cmp_en,
    output logic       cmp_swap,
    input  logic       cmp_out,

    // results
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [7:0] pu_code,
    output logic [7:0] pd_code,
    output logic       pu_valid,
    output logic       pd_valid,
    output logic [7:0] pu_pass_a,
    output logic [7:0] pu_pass_b,
    output logic [7:0] pd_pass_a,
    output logic [7:0] pd_pass_b
);

  typedef enum logic [1:0] {
    IDLE,
    DECIDE,
    ROOT,
    MEAN
  } phase_t;

  phase_t      phase;
  logic        pd_side;
  logic        swapped;
  logic [2:0]  bit_index;
  logic [7:0]  result;
  logic [7:0]  timer;
  logic [7:0]  pass_a;

  // decision
  logic       node_above;
  logic       too_weak;
  logic [7:0] kept;
  logic [7:0] next_trial;

  assign node_above = cmp_out ^ swapped;
  assign too_weak   = pd_side ? node_above : !node_above;
  assign kept       = too_weak ? result | (8'd1 << bit_index) : result;
  assign next_trial = kept | (8'd1 << (bit_index - 3'd1));

  // rounded geometric mean of the two passes
  // r = round(sqrt(p)) is the integer with r*(r-1) < p <= r*(r+1). The square root of an integer
  // is never an odd multiple of one half, so no tie can occur and no tie rule is needed.
  logic [16:0] product;
  logic [8:0]  root;
  logic [3:0]  root_bit;
  logic [8:0]  root_trial;
  logic [17:0] root_square;
  logic [17:0] root_above;
  logic [8:0]  rounded;
  logic [7:0]  mean;

  assign root_trial  = root | (9'd1 << root_bit);
  assign root_square = 18'(root_trial) * 18'(root_trial);
  assign root_above  = 18'(root) * 18'(root + 9'd1);
  assign rounded     = 18'(product) > root_above ? root + 9'd1 : root;
  assign mean        = 8'(rounded - 9'd64);

  // a saturated pass ends calibration with the stored codes kept
  logic saturated;
  logic ending;
  assign saturated = kept == 8'd0 || kept == 8'd255;
  assign ending = stop || (phase == MEAN && pd_side) ||
                  (phase == DECIDE && timer == settle - 8'd1 && bit_index == 3'd0 && saturated);

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      phase       <= IDLE;
      pd_side     <= 1'b0;
      swapped     <= 1'b0;
      bit_index   <= '0;
      result      <= '0;
      timer       <= '0;
      pass_a      <= '0;
      product     <= '0;
      root        <= '0;
      root_bit    <= '0;
      rep_en      <= 1'b0;
      rep_mode    <= 1'b0;
      rep_pu      <= '0;
      rep_pd      <= '0;
      rep_pu_half <= 1'b0;
      rep_pd_half <= 1'b0;
      cmp_en      <= 1'b0;
      cmp_swap    <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      pu_code     <= '0;
      pd_code     <= '0;
      pu_valid    <= 1'b0;
      pd_valid    <= 1'b0;
      pu_pass_a   <= '0;
      pu_pass_b   <= '0;
      pd_pass_a   <= '0;
      pd_pass_b   <= '0;
    end else begin
      done   <= 1'b0;
      cmp_en <= 1'b0;

      case (phase)
        IDLE: begin
          if (start) begin
            phase       <= DECIDE;
            pd_side     <= 1'b0;
            swapped     <= 1'b0;
            bit_index   <= 3'd7;
            result      <= '0;
            timer       <= '0;
            fail        <= 1'b0;
            pu_valid    <= 1'b0;
            pd_valid    <= 1'b0;
            pu_pass_a   <= '0;
            pu_pass_b   <= '0;
            pd_pass_a   <= '0;
            pd_pass_b   <= '0;
            rep_en      <= 1'b1;
            rep_mode    <= 1'b0;
            rep_pu      <= 8'd127;
            rep_pu_half <= 1'b1;
            rep_pd      <= '0;
            rep_pd_half <= 1'b0;
            cmp_swap    <= 1'b0;
          end
        end

        // Each trial code is applied as code - 1 with the half leg on, settles, and the
        // comparator evaluates in the last cycle; its output is taken on the edge ending it.
        DECIDE: begin
          timer <= timer + 8'd1;
          if (timer == settle - 8'd2) cmp_en <= 1'b1;
          if (timer == settle - 8'd1) begin
            timer <= '0;
            if (bit_index != 3'd0) begin
              result    <= kept;
              bit_index <= bit_index - 3'd1;
              if (pd_side) rep_pd <= next_trial - 8'd1;
              else rep_pu <= next_trial - 8'd1;
            end else begin
              if (!swapped) begin
                pass_a <= kept;
                if (pd_side) pd_pass_a <= kept;
                else pu_pass_a <= kept;
              end else if (pd_side) pd_pass_b <= kept;
              else pu_pass_b <= kept;

              if (saturated) begin
                phase <= IDLE;
                fail  <= 1'b1;
                done  <= 1'b1;
              end else if (!swapped) begin
                swapped   <= 1'b1;
                cmp_swap  <= 1'b1;
                bit_index <= 3'd7;
                result    <= '0;
                if (pd_side) rep_pd <= 8'd127;
                else rep_pu <= 8'd127;
              end else begin
                phase    <= ROOT;
                product  <= (17'd64 + 17'(pass_a)) * (17'd64 + 17'(kept));
                root     <= '0;
                root_bit <= 4'd8;
              end
            end
          end
        end

        ROOT: begin
          if (root_square <= 18'(product)) root <= root_trial;
          root_bit <= root_bit - 4'd1;
          if (root_bit == 4'd0) phase <= MEAN;
        end

        MEAN: begin
          if (!pd_side) begin
            pu_code     <= mean;
            pu_valid    <= 1'b1;
            phase       <= DECIDE;
            pd_side     <= 1'b1;
            swapped     <= 1'b0;
            cmp_swap    <= 1'b0;
            bit_index   <= 3'd7;
            result      <= '0;
            timer       <= '0;
            rep_mode    <= 1'b1;
            rep_pu      <= mean;
            rep_pu_half <= 1'b0;
            rep_pd      <= 8'd127;
            rep_pd_half <= 1'b1;
          end else begin
            pd_code  <= mean;
            pd_valid <= 1'b1;
            phase    <= IDLE;
            done     <= 1'b1;
          end
        end

        default: phase <= IDLE;
      endcase

      if (stop) phase <= IDLE;
      if (ending) begin
        rep_en      <= 1'b0;
        rep_mode    <= 1'b0;
        rep_pu      <= '0;
        rep_pd      <= '0;
        rep_pu_half <= 1'b0;
        rep_pd_half <= 1'b0;
        cmp_en      <= 1'b0;
        cmp_swap    <= 1'b0;
      end
    end
  end

  assign busy = phase != IDLE;

endmodule
