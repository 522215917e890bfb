# width_select on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = width_select
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/width_select.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# read the RTL with slang, because Yosys's own reader stops at a return in a function
export SYNTH_HDL_FRONTEND = slang

# one thread
export NUM_CORES = 1

# time both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# Keep each clock tree leaf within the Liberty fanout limit of 8, and buffer the root
# every 100 um for the same reason.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the routing tracks on the cells' grid (0.48 um across, 0.42 um up), which the
# platform's own tracks miss, and derate every layer by 0.3 in global routing.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells, which are not clean in this flow.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
