# ----------------------------------------------------------------------------
# config.mk  Calibration logic settings for the ORFS flow
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# Design
export DESIGN_NAME        = cal
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/cal.sv)
export SDC_FILE           = $(FLOW_DIR)/cal.sdc
export SYNTH_HDL_FRONTEND = slang

# POST_CTS_TCL finds the SDC under this name because SDC_FILE is unset by then.
export CAL_SDC            = $(FLOW_DIR)/cal.sdc

# Corners
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Clock tree
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Fill goes in after detailed routing, where the Metal1 inside a decap cell
# could meet a routed wire, so only the plain fillers are used.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
