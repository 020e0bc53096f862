# Calibration logic through the stock OpenROAD flow on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cal
export DESIGN_NICKNAME = cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cal.sv
export SDC_FILE = $(FLOW_DIR)/cal.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# slow and fast corners, both repaired
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty's fanout limit of 8 holds on the clock net too, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid, so the tracks are made on the cell pitches.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
