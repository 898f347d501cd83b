# Phase meter on sg13g2_stdcell, read by the stock OpenROAD flow
export DESIGN_NAME = phase_meter
export DESIGN_NICKNAME = phase_meter
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/phase_meter.sv
export SDC_FILE = $(FLOW_DIR)/phase_meter.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl

# Pins stay on the top and bottom edges. On the sides, the ring's via stacks
# at every row end sit within a spacing of a Metal3 pin, and the router
# needed many extra iterations to clear one of them.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# clock tree: Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree, with the SDC read again so that the
# clock is propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PHASE_METER_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# per-corner slack report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
