# flocdc_ctrl through OpenROAD-flow-scripts on sg13g2_stdcell
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = flocdc_ctrl
export DESIGN_NICKNAME = flocdc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)../rtl/flocdc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)flocdc_ctrl.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the hook reads this name.
export FLOCDC_SDC = $(FLOW_DIR)flocdc_ctrl.sdc

# both library corners timed and repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The power ring needs 20 um between core and die. About 780 cells filled 79% of a 110 um core, where the
# router still had 272 violations midway, so the core is 160 um (37%). Edges sit on the track grid and the rows.
export DIE_AREA = 0 0 200.16 200.34
export CORE_AREA = 19.68 22.68 180.48 177.66
export PLACE_DENSITY = 0.50

# tracks and global routing
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# clock tree
# Liberty limits every pin to a fanout of 8, the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired in the hook, once the port budgets are set against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Decap cells break rule M1.b in the kit's DRC, so the rows are filled with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL = 1

export OR_SEED = 1
