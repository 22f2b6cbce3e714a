# ==============================================================================
# config.mk    ORFS design setup of the search logic
# ==============================================================================

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = lo_search
export DESIGN_NICKNAME    = lo_search
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/lo_search.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/lo_search.sdc
export SYNTH_HDL_FRONTEND = slang

# div16 sets the pace for ABC, not the first clock in the SDC
export ABC_CLOCK_PERIOD_IN_PS = 2700

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# Repair against both corners at once, otherwise the fast corner's hold
# paths are left to chance.
export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60

# Tracks on the standard-cell grid, which the platform's miss
export MAKE_TRACKS        = $(PROJECT_ROOT)/flow/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(PROJECT_ROOT)/flow/fastroute.tcl

# Fill without decaps, which the stock flow would place after routing
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES          = 1
