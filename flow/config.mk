# dq_logic through the stock asap7 flow
FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM    = asap7
export DESIGN_NAME = dq_logic

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/dq_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis at the slow corner; timing repair and sign-off at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# Cells are kept at least one site apart. Abutted cells make the router's pin access search their
# combined access patterns, which took about 9 CPU-min in global routing and again in detailed
# routing. Apart, each cell is checked alone.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ps
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 10

export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl
export POST_FLOORPLAN_TCL    = $(FLOW_DIR)/constraints.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
