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
# The detailed router's full passes cost least with room between cells, because every Metal1 pin needs a
# Via1 whose Metal2 pad clashes with a pad on the next track
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.35
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2
# Pins go on the top and bottom edges, where no via stack of the power ring meets them, spread
# four tracks apart so that no stretch of edge crowds
export PLACE_PINS_ARGS  = -exclude left:* -exclude right:* -min_distance 4 -min_distance_in_tracks

# Tracks on the cells' own grid
export MAKE_TRACKS   = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 200

# Time the ports against the built tree: the constraints are read again after the tree, and only then
# is timing repaired
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_DIR)/flow/post_cts.tcl
export PHY_CTRL_SDC           = $(PROJECT_DIR)/flow/phy_ctrl.sdc

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
