# hemdsm_cal on sg13g2_stdcell
PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
RTL_DIR ?= $(PROJECT_ROOT)/rtl

export DESIGN_NAME = hemdsm_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RTL_DIR)/hemdsm_cal.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# Repair both corners, slow for setup and fast for hold. A hold margin of
# 0.1 ns left sel 26 ps short once the wires were extracted.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 460 460
export CORE_AREA = 20 20 440 440
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and a layer adjustment for each layer
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill the rows ahead of detailed routing, so the router works around the
# fillers, and leave out the platform's decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

export SYNTH_CANONICALIZE_TCL = $(PROJECT_ROOT)/flow/unsigned_ports.tcl
