# sinc3 decimator on the stock sky130hd flow
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME   = sinc3
export PLATFORM      = sky130hd
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sinc3.sv
export SDC_FILE      = $(FLOW_DIR)/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at the slow and fast corners
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75
export ABC_AREA         = 1
