# Test-access controller on ihp-sg13g2, stock OpenROAD-flow-scripts
export DESIGN_NAME = tac
export PLATFORM = ihp-sg13g2

PROJECT = $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT)/rtl/tac.sv
export SDC_FILE = $(PROJECT)/flow/tac.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20.16 18.9 79.68 79.38
export PLACE_DENSITY = 0.5

# The stock tracks miss the cells' grid and slow the router. The thin metals get pitches of 0.48 um across and 0.42 um up.
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl

# Leaves take at most eight sinks, since the Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Only fill cells go into the rows, because decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
