# TERM_CAL through the stock OpenROAD flow on ihp-sg13g2
export DESIGN_NAME = term_cal
export DESIGN_NICKNAME = term_cal
export PLATFORM = ihp-sg13g2

CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(CONFIG_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/term_cal.sv
export SDC_FILE = $(CONFIG_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair and time both ends of the kit, not only the typical library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power ring sits in the 20 um margin, and the core must be 100 um or more for it to fit.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# Clock tree
# Liberty's fanout limit of 8 applies to the clock nets as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cell grid, which slows the router down.
export MAKE_TRACKS = $(CONFIG_DIR)tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)fastroute.tcl

# Decap cells break rule M1.b, so only plain fillers are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

export OR_SEED = 1
export NUM_CORES ?= 2
