export DESIGN_NAME = chatrim_trim
export PLATFORM    = ihp-sg13g2

CHATRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CHATRIM_ROOT := $(abspath $(CHATRIM_FLOW)/..)

export WORK_HOME     = $(CHATRIM_ROOT)/build/flow
export VERILOG_FILES = $(CHATRIM_ROOT)/rtl/chatrim_trim.sv
export SDC_FILE      = $(CHATRIM_FLOW)/chatrim_trim.sdc

# run-time limits
export NUM_CORES = 2
export OR_SEED   = 7

# synthesis
export SYNTH_HIERARCHICAL     = 0
export SYNTH_REPEATABLE_BUILD = 1

# library corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# the core is far larger than the cells need because the platform's power ring wants a core of 100 um or more
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.60

# routing
# own tracks, because the platform's tracks miss the cells' grid, and a larger layer adjustment to match
export MAKE_TRACKS   = $(CHATRIM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(CHATRIM_FLOW)/fastroute.tcl

# clock tree
# the kit's fanout limit of 8 binds the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# repair to 0.1 ns above zero, to cover the step from the flow's estimates to the extracted and derated timing
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# fill, without decap cells
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(CHATRIM_FLOW)/fill_before_route.tcl
