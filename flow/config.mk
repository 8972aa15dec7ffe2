PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = wta8_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wta8_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast library corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 6 6 54 54
export PLACE_DENSITY = 0.3

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
