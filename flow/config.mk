TRIM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_search.sv
export SDC_FILE = $(TRIM_ROOT)/rtl/trim_search.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export OR_SEED = 7
