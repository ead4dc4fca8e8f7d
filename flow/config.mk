# Sequencer in the stock flow

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_ROOT)/flow/constraint.sdc

# Keep a copy of the SDC's path, because the flow unsets SDC_FILE before CTS.
export SEQ_SDC = $(SEQ_ROOT)/flow/constraint.sdc

# Repair at both libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(SEQ_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/fastroute.tcl

# Clock tree within the library's fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree against port budgets taken from the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl

# Fill without decaps, placed ahead of detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQ_ROOT)/flow/fill.tcl

export OR_SEED = 1
