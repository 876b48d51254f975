# Stock ORFS flow for the self-test controller on ihp-sg13g2
BIST_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = sram32x8_bist
export DESIGN_NICKNAME = sram32x8_bist
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(BIST_ROOT)/rtl/sram32x8_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BIST_ROOT)/flow/constraint.sdc
export BIST_SDC_FILE      = $(SDC_FILE)

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# repair at both corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# Liberty's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The timing repair after the tree runs in post_cts.tcl, once the SDC has
# been read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(BIST_ROOT)/flow/post_cts.tcl

# tracks on the cells' grid
export MAKE_TRACKS   = $(BIST_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BIST_ROOT)/flow/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
