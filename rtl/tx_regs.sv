module tx_regs (
    input  logic              ck500,
    input  logic              rst500_n,

    // register port
    input  logic              reg_wr,
    input  logic [5:0]        reg_addr,
    input  logic [31:0]       reg_wdata,
    output logic [31:0]       reg_rdata,

    // commands, accepted only while no run is in progress
    output logic              cmd_cold,
    output logic              cmd_warm,
    output logic              cmd_cal,
    output logic              ctrl_idle,
    output logic              prbs31,
    output logic              inject,
    output logic              chk_clear,

    // stored codes and their updates from a successful run
    output logic [7:0]        code_pu,
    output logic [7:0]        code_pd,
    output logic [4:0]        code_post,
    input  logic              store_cal,
    input  logic [7:0]        found_pu,
    input  logic [7:0]        found_pd,
    input  logic              store_post,
    input  logic [4:0]        found_post,
    input  logic              wake,

    // settings
    output logic [7:0]        level,
    output logic [7:0]        wait_cycles,
    output logic [7:0]        settle,
    output logic [5:0]        cap_cold,
    output logic [5:0]        cap_warm,
    output logic [7:0][4:0]   presets,
    output logic [15:0]       timeout_cal,
    output logic [15:0]       timeout_lock,
    output logic [15:0]       timeout_preset,
    output logic [15:0]       timeout_refine,
    output logic [15:0]       timeout_warm,

    // status and read-back, addresses 0x21 upwards
    input  logic              busy,
    input  logic              done,
    input  logic              cal_fail,
    input  logic              locked,
    input  logic              last_warm,
    input  logic [3:0]        end_reason,
    input  logic [2:0]        state,
    input  logic [2:0]        best,
    input  logic [14:0][31:0] readback
);

  localparam logic [5:0] CTRL = 6'h00, CODES = 6'h01, LEVEL = 6'h02, WAIT = 6'h03;
  localparam logic [5:0] SETTLE = 6'h04, STEPCAP = 6'h05, STATUS = 6'h20;
  localparam logic [5:0] TO_CAL = 6'h10, TO_LOCK = 6'h11, TO_PRESET = 6'h12;
  localparam logic [5:0] TO_REFINE = 6'h13, TO_WARM = 6'h14;
  localparam int POST_MAX = 23;

  function automatic logic [31:0] clamp(input logic [31:0] value, input logic [31:0] low,
                                        input logic [31:0] high);
    return value < low ? low : value > high ? high : value;
  endfunction

  function automatic logic is_writable(input logic [5:0] addr);
    return addr <= STEPCAP || addr[5:3] == 3'b001 || (addr >= TO_CAL && addr <= TO_WARM);
  endfunction

  // write decode
  logic [31:0] post_value, preset_value, level_value, wait_value, settle_value;
  logic [31:0] cold_value, warm_value, timeout_value;
  logic        post_over, preset_over, level_over, wait_over, settle_over, cap_over, timeout_over;
  logic        writable, refuse, saturate, multiple;
  logic [2:0]  preset_addr;
  logic [3:0]  readback_addr;

  assign post_value    = clamp({27'b0, reg_wdata[20:16]}, 0, POST_MAX);
  assign preset_value  = clamp({27'b0, reg_wdata[4:0]}, 0, POST_MAX);
  assign level_value   = clamp(reg_wdata, 1, 255);
  assign wait_value    = clamp(reg_wdata, 50, 255);
  assign settle_value  = clamp(reg_wdata, 8, 255);
  assign cold_value    = clamp({24'b0, reg_wdata[7:0]}, 1, 63);
  assign warm_value    = clamp({24'b0, reg_wdata[15:8]}, 1, 63);
  assign timeout_value = clamp(reg_wdata, 16, 65535);

  assign post_over    = post_value != {27'b0, reg_wdata[20:16]};
  assign preset_over  = preset_value != {27'b0, reg_wdata[4:0]};
  assign level_over   = level_value != reg_wdata;
  assign wait_over    = wait_value != reg_wdata;
  assign settle_over  = settle_value != reg_wdata;
  assign cap_over     = cold_value != {24'b0, reg_wdata[7:0]} || warm_value != {24'b0, reg_wdata[15:8]};
  assign timeout_over = timeout_value != reg_wdata;

  assign preset_addr   = reg_addr[2:0];
  assign readback_addr = reg_addr[3:0] - 4'd1;

  assign writable = is_writable(reg_addr);
  assign multiple = reg_addr == CTRL && (32'(reg_wdata[0]) + 32'(reg_wdata[1]) + 32'(reg_wdata[2])) > 1;
  assign refuse   = reg_wr && reg_addr != STATUS && (!writable || busy || multiple);

  always_comb begin
    saturate = 1'b0;
    if (reg_wr && !refuse) begin
      casez (reg_addr)
        CODES:     saturate = post_over;
        LEVEL:     saturate = level_over;
        WAIT:      saturate = wait_over;
        SETTLE:    saturate = settle_over;
        STEPCAP:   saturate = cap_over;
        6'b001???: saturate = preset_over;
        TO_CAL, TO_LOCK, TO_PRESET, TO_REFINE, TO_WARM: saturate = timeout_over;
        default: saturate = 1'b0;
      endcase
    end
  end

  // registers
  logic flag_saturated, flag_refused;
  logic accept;

  assign accept = reg_wr && !refuse;

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) begin
      cmd_cold       <= 1'b0;
      cmd_warm       <= 1'b0;
      cmd_cal        <= 1'b0;
      ctrl_idle      <= 1'b1;
      prbs31         <= 1'b0;
      inject         <= 1'b0;
      chk_clear      <= 1'b0;
      code_pu        <= 8'd81;
      code_pd        <= 8'd81;
      code_post      <= 5'd0;
      level          <= 8'd50;
      wait_cycles    <= 8'd64;
      settle         <= 8'd32;
      cap_cold       <= 6'd32;
      cap_warm       <= 6'd4;
      presets        <= {5'd23, 5'd20, 5'd17, 5'd14, 5'd11, 5'd8, 5'd5, 5'd2};
      timeout_cal    <= 16'd1536;
      timeout_lock   <= 16'd200;
      timeout_preset <= 16'd2048;
      timeout_refine <= 16'd6144;
      timeout_warm   <= 16'd800;
      flag_saturated <= 1'b0;
      flag_refused   <= 1'b0;
    end else begin
      cmd_cold  <= 1'b0;
      cmd_warm  <= 1'b0;
      cmd_cal   <= 1'b0;
      inject    <= 1'b0;
      chk_clear <= 1'b0;

      if (accept) begin
        casez (reg_addr)
          CTRL: begin
            cmd_cold  <= reg_wdata[0];
            cmd_warm  <= reg_wdata[1];
            cmd_cal   <= reg_wdata[2];
            ctrl_idle <= reg_wdata[3];
            prbs31    <= reg_wdata[4];
            inject    <= reg_wdata[5];
            chk_clear <= reg_wdata[6];
          end
          CODES: begin
            code_pu   <= reg_wdata[7:0];
            code_pd   <= reg_wdata[15:8];
            code_post <= post_value[4:0];
          end
          LEVEL:  level <= level_value[7:0];
          WAIT:   wait_cycles <= wait_value[7:0];
          SETTLE: settle <= settle_value[7:0];
          STEPCAP: begin
            cap_cold <= cold_value[5:0];
            cap_warm <= warm_value[5:0];
          end
          6'b001???: presets[preset_addr] <= preset_value[4:0];
          TO_CAL:    timeout_cal <= timeout_value[15:0];
          TO_LOCK:   timeout_lock <= timeout_value[15:0];
          TO_PRESET: timeout_preset <= timeout_value[15:0];
          TO_REFINE: timeout_refine <= timeout_value[15:0];
          TO_WARM:   timeout_warm <= timeout_value[15:0];
          default: ;
        endcase
      end

      // a run that wakes the driver clears the idle request
      if (wake) ctrl_idle <= 1'b0;

      if (store_cal) begin
        code_pu <= found_pu;
        code_pd <= found_pd;
      end
      if (store_post) code_post <= found_post > 5'(POST_MAX) ? 5'(POST_MAX) : found_post;

      // sticky flags, write 1 to clear
      if (reg_wr && reg_addr == STATUS) begin
        if (reg_wdata[3]) flag_saturated <= 1'b0;
        if (reg_wdata[4]) flag_refused <= 1'b0;
      end
      if (saturate) flag_saturated <= 1'b1;
      if (refuse) flag_refused <= 1'b1;
    end
  end

  // read-back
  logic [31:0] status_word;
  logic [31:0] read_word;

  assign status_word = {13'b0, best, 1'b0, state, end_reason, last_warm, ctrl_idle, locked,
                        flag_refused, flag_saturated, cal_fail, done, busy};

  always_comb begin
    read_word = '0;
    casez (reg_addr)
      CTRL:      read_word = {27'b0, prbs31, ctrl_idle, 3'b0};
      CODES:     read_word = {11'b0, code_post, code_pd, code_pu};
      LEVEL:     read_word = {24'b0, level};
      WAIT:      read_word = {24'b0, wait_cycles};
      SETTLE:    read_word = {24'b0, settle};
      STEPCAP:   read_word = {18'b0, cap_warm, 2'b0, cap_cold};
      6'b001???: read_word = {27'b0, presets[preset_addr]};
      TO_CAL:    read_word = {16'b0, timeout_cal};
      TO_LOCK:   read_word = {16'b0, timeout_lock};
      TO_PRESET: read_word = {16'b0, timeout_preset};
      TO_REFINE: read_word = {16'b0, timeout_refine};
      TO_WARM:   read_word = {16'b0, timeout_warm};
      6'b10????: read_word = reg_addr == STATUS ? status_word : readback[readback_addr];
      default:   read_word = '0;
    endcase
  end

  always_ff @(posedge ck500 or negedge rst500_n) begin
    if (!rst500_n) reg_rdata <= '0;
    else reg_rdata <= read_word;
  end

endmodule
