# enkor_bank_cal on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = enkor_bank_cal
export DESIGN_NICKNAME = enkor_bank_cal
export VERILOG_FILES = $(PROJECT_DIR)/rtl/enkor_bank_cal.sv $(PROJECT_DIR)/rtl/enkor_cal.sv

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7

# Buffer the clock tree every 50 um
# At 100 um the H-tree gets no buffer below its root, which then drives all
# 16 leaf buffers of the bank's 94 flops, twice the fanout limit of 8.
export CTS_BUF_DISTANCE = 50

include $(FLOW_DIR)/common.mk
