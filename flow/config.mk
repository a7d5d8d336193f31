# rrbuf_trim on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = rrbuf_trim
export DESIGN_NICKNAME = rrbuf_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/rrbuf_trim.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# Map for area, since the logic needs a few ns of its 100 ns period.
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# Corners
# The slow view is the cold one, because at 1.6 V these cells are slower at -40 C than at 100 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair margin
export HOLD_SLACK_MARGIN = 0.2

export NUM_CORES ?= 2
