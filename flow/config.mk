# enkor_cal on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = enkor_cal
export DESIGN_NICKNAME = enkor_cal
export VERILOG_FILES = $(PROJECT_DIR)/rtl/enkor_cal.sv

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.7

# Clock tree buffers
export CTS_BUF_DISTANCE = 100

include $(FLOW_DIR)/common.mk
