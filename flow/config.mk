# ==========================================================================
#  config.mk   ORFS configuration of the trim logic
# ==========================================================================

TRIM_HOME := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = dg_trim
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(TRIM_HOME)/../rtl/dg_trim.sv
export SDC_FILE           = $(TRIM_HOME)/dg_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC is read again after the tree, and SDC_FILE is gone by then
export TRIM_SDC           = $(SDC_FILE)

# --------------------------------------------------------------------------
#  Corners
# --------------------------------------------------------------------------

# The stock flow repairs one corner unless both are listed, and hold is
# tightest at the fast one
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The search runs on both edges of RCLK, so ABC aims at the half period
export ABC_CLOCK_PERIOD_IN_PS = 10000

# --------------------------------------------------------------------------
#  Floorplan and placement
# --------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.50
export MAKE_TRACKS        = $(TRIM_HOME)/make_tracks.tcl

# --------------------------------------------------------------------------
#  Clock tree and repair
# --------------------------------------------------------------------------

# Liberty allows a fanout of 8, on the clock nets too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Repair after the tree runs in post_cts.tcl, with the clock propagated
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(TRIM_HOME)/post_cts.tcl

# --------------------------------------------------------------------------
#  Routing
# --------------------------------------------------------------------------

export FASTROUTE_TCL      = $(TRIM_HOME)/fastroute.tcl
