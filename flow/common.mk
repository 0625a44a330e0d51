# Calibration logic flow settings on ihp-sg13g2

export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ENKOR_SDC = $(FLOW_DIR)/constraint.sdc

# Repair at both Liberty corners
# typ is listed only so that the final report gives power at the typical
# condition, and it binds no repair because it lies between slow and fast.
export CORNERS = slow fast typ
export HOLD_SLACK_MARGIN = 0.1

# Placement
# The placer's timing and routability passes are left out, since every path
# has microseconds of slack and the rows are half empty.
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Fix the synthesis clock period in ps
# The platform's default runs sed on the SDC again for every recipe line.
export ABC_CLOCK_PERIOD_IN_PS = 5000000
