# tac_fsm on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = tac_fsm
export DESIGN_NICKNAME = tac_fsm
export PLATFORM = ihp-sg13g2

# read the SystemVerilog with slang, which Yosys carries built in
export VERILOG_FILES = $(ROOT_DIR)/logic/tac_fsm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# keep the SDC path for the post-CTS step, which runs after the flow unsets SDC_FILE
export TAC_SDC = $(FLOW_DIR)/constraint.sdc

# repair at both logic corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# keep the die small for a few dozen registers
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# put the tracks on the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# hold the clock tree to the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair timing once the tree is built, with port delays from its mean arrival
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run on two threads
export NUM_CORES = 2
