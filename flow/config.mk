# KRIQ control logic in the stock flow

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kriq_ctrl
export DESIGN_NICKNAME = kriq_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/kriq_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# time both library corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The platform's TopMetal1 stripes need a core of about 54 um a side, which
# this utilisation gives for the logic's area.
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6

# Tracks on the cells' grid, 0.48 um across and 0.42 um up, and a lighter
# layer adjustment than the platform's, cut routing time by about two thirds.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
