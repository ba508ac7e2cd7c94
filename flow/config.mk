# golrin_seq through OpenROAD-flow-scripts on ihp-sg13g2

export DESIGN_NAME     = golrin_seq
export DESIGN_NICKNAME = golrin_seq
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/golrin_seq.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# Hold is repaired to 0.1 ns, which covers the flow's extraction against a fresh one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# floorplan
# The power ring needs a core of 100 um or more and 20 um between core and die.
export DIE_AREA  = 0 0 142 145
export CORE_AREA = 20.16 22.68 121.92 124.74

# clock tree
# Liberty limits fanout to 8 on the clock too, so a leaf takes 8 sinks at most
# and the root gets a buffer every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decaps leak, so only empty fill goes in, and it goes in before detailed
# routing so that the router sees it.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# worst slack at each corner, for flow_figures.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
