export DESIGN_NAME = ldo_trim
export PLATFORM = ihp-sg13g2

LDO_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# SOURCES
export VERILOG_FILES = $(LDO_FLOW_DIR)/../rtl/ldo_trim.sv
export SDC_FILE = $(LDO_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBERTY
# Synthesis maps with the typical view, and the flow repairs at both extremes.
export TYP_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export CORNERS = slow fast

# FLOORPLAN
# The power ring needs a core of at least 100 um with 20 um to the die edge.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export MAKE_TRACKS = $(LDO_FLOW_DIR)/tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 applies to the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(LDO_FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
