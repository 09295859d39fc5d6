export DESIGN_NAME = bigilt_ctrl
export DESIGN_NICKNAME = bigilt_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(BIGILT_ROOT)/rtl/*.sv))
export SDC_FILE = $(BIGILT_ROOT)/flow/bigilt_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The left and right edges hold the via stacks from the rails up to the ring. A Metal3 pin beside
# them kept a spacing error through most of the detailed router's iterations, so the pins are
# placed on the top and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export MAKE_TRACKS = $(BIGILT_ROOT)/flow/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# ROUTE
export FASTROUTE_TCL = $(BIGILT_ROOT)/flow/fastroute.tcl
export OR_SEED = 1

# REPORT
export POST_FINAL_REPORT_TCL = $(BIGILT_ROOT)/flow/slack.tcl
