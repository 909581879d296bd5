# PROJECT
PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = tutsa_config
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_DIR)/rtl/tutsa_config.sv
export SDC_FILE           = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# At 10 MHz every path has room, so synthesis maps for area.
export ABC_AREA = 1

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.45

# ROUTING
# The platform's own track script and its layer adjustment of 0.05 made pin access and routing slow.
export MAKE_TRACKS              = $(PROJECT_DIR)/flow/tracks.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree, so the leaves get clusters of 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FINISH
# Decap cells are left out of the fill.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/report.tcl

export NUM_CORES ?= 2
