# ==============================================================================
# config.mk              OpenROAD flow settings for pll_ctrl
# ==============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = pll_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# A margin of 20 um keeps the pins clear of the power ring's via pads.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 20
export PLACE_DENSITY    = 0.60

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too: leaf clusters of 8, and
# root buffers every 60 um so that the root does not drive the clusters alone.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED       = 1

# The platform's fill list also holds decap cells, which are left out here.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
