# Logic of one die through the stock flow

export DESIGN_NAME     = phy_ctrl
export DESIGN_NICKNAME = phy_ctrl
export PLATFORM        = ihp-sg13g2

export PROJECT_DIR       := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_DIR)/flow/phy_ctrl.sdc

# Both Liberty corners in every step, so that repair sees slow setup and fast hold together
export CORNERS = slow fast

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
# Pins go on the top and bottom edges, where no via stack of the power ring meets them, spread
# four tracks apart so that no stretch of edge crowds
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:* -min_distance 4 -min_distance_in_tracks

# Tracks on the cells' own grid
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
