# ORFS configuration of the sequencer on ihp-sg13g2. flow/run.sh sets WORK_HOME and writes the
# track and routing-layer scripts there.
FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_CONFIG_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export NUM_CORES = 2

# timing repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The power ring takes the 20 um between core and die
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid, so every routing layer gets the site's pitches, and global
# routing a layer adjustment of 0.3
export MAKE_TRACKS = $(WORK_HOME)/make_tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too. The tree gets no dummy loads, because the
# final report's image step hangs on their unconnected outputs (GUI-0111).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
  -distance_between_buffers 100 -dont_use_dummy_load

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
