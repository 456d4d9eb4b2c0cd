module tx_train (
    input  logic        ck500,
    input  logic        rst500_n,
    input  logic        cmd_cold,
    input  logic        cmd_warm,
    input  logic        cmd_cal,

    // limits
    input  logic [15:0] timeout_cal,
    input  logic [15:0] timeout_lock,
    input  logic [15:0] timeout_preset,
    input  logic [15:0] timeout_refine,
    input  logic [15:0] timeout_warm,
    input  logic [7:0]  wait_cycles,
    input  logic [5:0]  cap_cold,
    input  logic [5:0]  cap_warm,
    input  logic [7:0]  level_register,

    // calibration
    output logic        cal_start,
    output logic        cal_stop,
    input  logic        cal_done,
    input  logic        cal_failed,
    output logic        store_cal,

    // checker
    output logic        relock,
    input  logic        locked,

    // post code training
    output logic        ffe_cold,
    output logic        ffe_warm,
    output logic        ffe_stop,
    output logic [5:0]  ffe_cap,
    output logic [7:0]  ffe_level_start,
    input  logic        ffe_refining,
    input  logic        ffe_finished,
    input  logic        ffe_capped,
    input  logic [7:0]  ffe_level,
    output logic        store_post,

    // report
    output logic        wake,
    output logic        busy,
    output logic        done,
    output logic        cal_fail,
    output logic        last_warm,
    output logic [3:0]  end_reason,
    output logic [2:0]  state_code,
    output logic [31:0] run_cycles,
    output logic [7:0]  trained_level,
    output logic        trained
);

  typedef enum logic [2:0] {
    IDLE      = 3'd0,
    CALIBRATE = 3'd1,
    LOCK      = 3'd2,
    PRESETS   = 3'd3,
    REFINE    = 3'd4
  } state_t;

  localparam logic [3:0] END_DONE = 4'd1, END_CAL_FAIL = 4'd2, END_STEP_CAP = 4'd3;
  localparam logic [3:0] END_TO_CAL = 4'd4, END_TO_LOCK = 4'd5, END_TO_PRESET = 4'd6;
  localparam logic [3:0] END_TO_REFINE = 4'd7;

  state_t      state;
  logic        cal_only;
  logic [15:0] timer;
  logic [15:0] limit;
  logic        timed_out;
  logic        relocked;

  always_comb begin
    case (state)
      CALIBRATE: limit = timeout_cal;
      LOCK:      limit = timeout_lock;
      PRESETS:   limit = timeout_preset;
      REFINE:    limit = last_warm ? timeout_warm : timeout_refine;
      default:   limit = '1;
    endcase
  end

  assign timed_out  = state != IDLE && timer >= limit - 16'd1;
  assign state_code = state;

  assign ffe_cap         = last_warm ? cap_warm : cap_cold;
  assign ffe_level_start = trained ? trained_level : level_register;

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      state         <= IDLE;
      cal_only      <= 1'b0;
      timer         <= '0;
      relocked      <= 1'b0;
      cal_start     <= 1'b0;
      cal_stop      <= 1'b0;
      store_cal     <= 1'b0;
      relock        <= 1'b0;
      ffe_cold      <= 1'b0;
      ffe_warm      <= 1'b0;
      ffe_stop      <= 1'b0;
      store_post    <= 1'b0;
      wake          <= 1'b0;
      busy          <= 1'b0;
      done          <= 1'b0;
      cal_fail      <= 1'b0;
      last_warm     <= 1'b0;
      end_reason    <= '0;
      run_cycles    <= '0;
      trained_level <= '0;
      trained       <= 1'b0;
    end else begin
      cal_start  <= 1'b0;
      cal_stop   <= 1'b0;
      store_cal  <= 1'b0;
      relock     <= 1'b0;
      ffe_cold   <= 1'b0;
      ffe_warm   <= 1'b0;
      ffe_stop   <= 1'b0;
      store_post <= 1'b0;
      wake       <= 1'b0;

      timer <= timer + 16'd1;
      if (busy) run_cycles <= run_cycles == '1 ? run_cycles : run_cycles + 32'd1;

      case (state)
        IDLE: begin
          timer <= '0;
          if (cmd_cold || cmd_cal) begin
            state      <= CALIBRATE;
            cal_only   <= cmd_cal;
            cal_start  <= 1'b1;
            cal_fail   <= 1'b0;
            last_warm  <= 1'b0;
          end else if (cmd_warm) begin
            state     <= LOCK;
            cal_only  <= 1'b0;
            last_warm <= 1'b1;
            wake      <= 1'b1;
            relocked  <= 1'b0;
          end
          if (cmd_cold || cmd_cal || cmd_warm) begin
            busy       <= 1'b1;
            done       <= 1'b0;
            end_reason <= '0;
            run_cycles <= 32'd1;
          end
        end

        CALIBRATE: begin
          if (cal_done && cal_failed) begin
            state      <= IDLE;
            busy       <= 1'b0;
            cal_fail   <= 1'b1;
            end_reason <= END_CAL_FAIL;
          end else if (cal_done) begin
            store_cal <= 1'b1;
            timer     <= '0;
            if (cal_only) begin
              state      <= IDLE;
              busy       <= 1'b0;
              done       <= 1'b1;
              end_reason <= END_DONE;
            end else begin
              state    <= LOCK;
              wake     <= 1'b1;
              relocked <= 1'b0;
            end
          end else if (timed_out) begin
            state      <= IDLE;
            busy       <= 1'b0;
            cal_stop   <= 1'b1;
            end_reason <= END_TO_CAL;
          end
        end

        // The checker is reseeded once the returns of the awake driver have come back, so that
        // a lock held on the words sent before the wake does not count.
        LOCK: begin
          if (!relocked && timer >= 16'(wait_cycles)) begin
            relock   <= 1'b1;
            relocked <= 1'b1;
          end
          if (relocked && !relock && locked) begin
            timer <= '0;
            if (last_warm) begin
              state    <= REFINE;
              ffe_warm <= 1'b1;
            end else begin
              state    <= PRESETS;
              ffe_cold <= 1'b1;
            end
          end else if (timed_out) begin
            state      <= IDLE;
            busy       <= 1'b0;
            end_reason <= END_TO_LOCK;
          end
        end

        PRESETS: begin
          if (ffe_refining) begin
            state <= REFINE;
            timer <= '0;
          end else if (timed_out) begin
            state      <= IDLE;
            busy       <= 1'b0;
            ffe_stop   <= 1'b1;
            end_reason <= END_TO_PRESET;
          end
        end

        REFINE: begin
          if (ffe_finished) begin
            state <= IDLE;
            busy  <= 1'b0;
            if (ffe_capped) end_reason <= END_STEP_CAP;
            else begin
              done          <= 1'b1;
              end_reason    <= END_DONE;
              store_post    <= 1'b1;
              trained_level <= ffe_level;
              trained       <= 1'b1;
            end
          end else if (timed_out) begin
            state      <= IDLE;
            busy       <= 1'b0;
            ffe_stop   <= 1'b1;
            end_reason <= END_TO_REFINE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
