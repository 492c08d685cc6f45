# ----------------------------------------------------------------------------
# config.mk    ORFS configuration of the lane logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export PLATFORM               = asap7
export DESIGN_NAME            = rx_logic
export DESIGN_NICKNAME        = rx_logic

export VERILOG_FILES          = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SDC_FILE               = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND     = slang

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# The kit's full-adder cells build ripple chains that miss the slow corner
# by most of a period, so adders are left to ABC, which maps them against
# the clock period. The cells are the LVT ones, like the devices of the
# analog lane, because the threshold search's compare chain misses the slow
# corner by about 0.15 ns on RVT cells.

export ADDER_MAP_FILE         =
export ASAP7_USE_VT           = LVT

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Synthesis maps on the slow Liberty, the stock default being the fast one.

export CORNER                 = WC
export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES         = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The detailed router takes most of the flow's time, and less of it where
# the cells are spread: 645 CPU s at 20% against 749 at 40%, for a core of
# 2,640 um2.

export CORE_UTILIZATION       = 20
export CORE_ASPECT_RATIO      = 1
export CORE_MARGIN            = 2
export PLACE_DENSITY          = 0.35

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# Each stage ends with timing, power and skew reports that no figure reads.

export SKIP_REPORT_METRICS    = 1

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 0
