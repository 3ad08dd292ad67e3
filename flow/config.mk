# Namret calibration sequencer on the kit's stock ORFS flow
NAMRET_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = namret_ctrl
export DESIGN_NICKNAME = namret_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(NAMRET_FLOW)/../rtl/namret_ctrl.sv
export SDC_FILE           = $(NAMRET_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# timing corners, VDDL 1.2 V +-10 %
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The kit's Liberty limits every fanout to 8, the clock tree's too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid on the cells' own pitches
export MAKE_TRACKS   = $(NAMRET_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(NAMRET_FLOW)/fastroute.tcl

# Filler goes in after detailed routing, where the decap cells' wide Metal1 could land on wires
# that the router never checked against it, so the filler is plain.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner, read by run_flow.py
export POST_FINAL_REPORT_TCL = $(NAMRET_FLOW)/corner_slack.tcl
