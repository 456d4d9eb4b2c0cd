export PLATFORM = asap7
export DESIGN_NAME = tx_top
export DESIGN_NICKNAME = tx_top

TX_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
TX_RTL_DIR := $(abspath $(TX_FLOW_DIR)/../rtl)

# tx_src.sv is left out: it is the benches' own source, not a part of tx_top
export VERILOG_FILES = $(addprefix $(TX_RTL_DIR)/,tx_prbs.sv tx_ser.sv tx_regs.sv tx_zcal.sv tx_ffe.sv tx_train.sv tx_top.sv)
export SDC_FILE = $(TX_FLOW_DIR)/tx_top.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's full-adder map leaves ripple chains that ABC cannot restructure, and the
# training sums chain three adders in one ck500 cycle.
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# dm and dp leave straight from their flip-flops: a port buffer costs 30 ps of a 220 ps window
export BUFFER_PORTS_ARGS = -inputs

# repair
# The flow times both corners in one session and the bench one at a time, so hold is repaired
# with 20 ps to spare.
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 10
export TNS_END_PERCENT = 100
