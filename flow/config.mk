export DESIGN_NAME = rowseq
export DESIGN_NICKNAME = rowseq
export PLATFORM = sky130hd

AURCOL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# SOURCES
# The stock reader stops at the function in rowseq.sv, so Yosys reads it through slang.
export VERILOG_FILES = $(AURCOL_ROOT)/rtl/rowseq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(AURCOL_ROOT)/flow/rowseq.sdc

# The silicon sequencer, with its real long capture.
export VERILOG_TOP_PARAMS = LONG 480000

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
