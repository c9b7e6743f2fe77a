FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = apamir_ctrl
export DESIGN_NICKNAME = apamir_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/apamir_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/apamir_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# A block of a few cells needs room for the TopMetal1 ring and straps
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# PLACE
# The outputs drive the analog blocks' gates directly, as in ip/apamir_ctrl.spice
export DONT_BUFFER_PORTS = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ROUTE
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export NUM_CORES = 1
