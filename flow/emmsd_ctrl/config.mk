export DESIGN_NAME = emmsd_ctrl
export PLATFORM    = ihp-sg13g2

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(CTRL_FLOW_DIR)/../../rtl/emmsd_ctrl.sv)
export SDC_FILE           = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CORNERS
# The flow repairs both Liberty corners, with a margin on hold.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS   = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
