# enkor_cal on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = enkor_cal
export DESIGN_NICKNAME = enkor_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/enkor_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ENKOR_SDC = $(FLOW_DIR)/constraint.sdc

# Repair at both Liberty corners
# typ is listed only so that the final report gives power at the typical
# condition, and it binds no repair because it lies between slow and fast.
export CORNERS = slow fast typ
export HOLD_SLACK_MARGIN = 0.1

# Floorplan and placement
# The placer's timing and routability passes are left out, since every path
# has microseconds of slack and the rows are half empty.
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# Clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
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
