export DESIGN_NAME = pa_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pa_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The kit has no Liberty at 1.62 V or 1.98 V, so the nearest views are used, each at both ends of
# the temperature range, because at 1.60 V the cells are slower cold than hot.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS             = slow_hot slow_cold fast_cold fast_hot
export SLOW_HOT_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SLOW_COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_COLD_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES  = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
