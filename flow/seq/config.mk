# Sequencer through the ORFS flow

SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW_DIR)/../..)

# design
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc

# The SDC is sourced again after the clock tree, where SDC_FILE is no longer set.
export SEQ_SDC = $(SEQ_FLOW_DIR)/constraint.sdc

# OpenROAD takes two threads, because CI runs the flow beside the simulations.
export NUM_CORES = 2

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The platform's power ring reaches 16.5 um beyond the core, so the core keeps 20 um from the die edge.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export MAKE_TRACKS = $(SEQ_FLOW_DIR)/make_tracks.tcl

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl

# clock tree
# Liberty limits every output to a fanout of 8, the clock buffers too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Filler cells only, without the platform's decap cells. Fill is placed after detailed routing, and the decap
# cells carry Metal1 inside the cell that the router never saw.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
