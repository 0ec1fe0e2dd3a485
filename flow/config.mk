# ============================================================================
# config.mk   ORFS settings for the cdsadc sequencer
# ============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME        = cdsadc_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/cdsadc_seq.sv
export SDC_FILE           = $(FLOW_DIR)/cdsadc_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The platform sets SLOW_LIB_FILES (1p08V_125C) and FAST_LIB_FILES (1p32V_m40C)
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05

# The captured comparator bit must reach every state flop with 1 ns to spare
# at the slow corner; without the margin, repair stopped at 0.64 ns.
export SETUP_SLACK_MARGIN = 1.0

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.6
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Small clock buffers, because the CLK tree toggles at 160 MHz. Built of
# sg13g2_buf_8 the clock trees took 178 of the sequencer's 360 uW at typical,
# of sg13g2_buf_2 they take 78 of 258 uW.
export CTS_BUF_LIST           = sg13g2_buf_2

# The port budgets follow the built tree, so timing repair after CTS runs in
# post_cts.tcl once the SDC has been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CDSADC_SDC             = $(FLOW_DIR)/cdsadc_seq.sdc

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
