# CHIBIQ control logic on sky130hd

export DESIGN_NAME = chibiq_ctrl
export PLATFORM = sky130hd

export CHIBIQ_FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(CHIBIQ_FLOW_DIR)/../rtl/chibiq_ctrl.sv
export SDC_FILE = $(CHIBIQ_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# time and repair both Liberty corners
# Neither end of the temperature range is the slower or faster one for every cell,
# so run.py times the routed block at both ends of each corner as well.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The die holds two met4 and two met5 straps of the stock grid, whose pitch is 27 um.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 10 10 60 60
export PLACE_DENSITY = 0.5

export EQUIVALENCE_CHECK = 0
