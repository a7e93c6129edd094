# SAR control flow configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sar_control.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -flatten

# Time both corners
# The stock flow repairs only the corner it reads unless both Liberty sets are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring needs a core of at least 100 um.
export DIE_AREA = 0 0 160 160
export CORE_AREA = 30 30 130 130
export PLACE_DENSITY = 0.45

# Clock tree
# Liberty limits every net to a fanout of 8, the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
