# golrin_ctrl through OpenROAD-flow-scripts on ihp-sg13g2

export DESIGN_NAME     = golrin_ctrl
export DESIGN_NICKNAME = golrin_ctrl
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/golrin_ctrl.sv) \
                            $(abspath $(FLOW_DIR)/../rtl/golrin_seq.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# Hold is repaired to 0.1 ns, which covers the flow's extraction against a fresh one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# floorplan
# The die is as wide as the row of pins that face the analog block. The ring of
# pdn.tcl lies in the margin between core and die.
export DIE_AREA  = 0 0 96 79.38
export CORE_AREA = 14.4 11.34 81.6 68.04
export PDN_TCL   = $(FLOW_DIR)/pdn.tcl

# Pins and the drive cells' dont-touch are set in the footprint script, which
# runs before the floorplan's buffer removal and repair. A footprint script also
# makes the IO placer skip. The platform would load its pad cells with it, and
# the block has none.
export FOOTPRINT_TCL         = $(FLOW_DIR)/footprint.tcl
export LOAD_ADDITIONAL_FILES = 0

# Every port but fc_cycles is a pin of a drive cell, and no buffer may sit
# between the two.
export DONT_BUFFER_PORTS = 1

# clock tree
# clk has one sink, the clock gate, and the gated clock is kept as drawn, so
# CTS inserts nothing.
export PRE_CTS_TCL = $(FLOW_DIR)/cts.tcl

# routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decaps leak, so only empty fill goes in, and it goes in before detailed
# routing so that the router sees it.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# worst slack at each corner and the clock gating check, for flow_figures.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_reports.tcl
