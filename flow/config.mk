# ORFS design configuration for the calibration logic (ihp-sg13g2)

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_DIR := $(PROJECT_ROOT)/flow

include $(PROJECT_ROOT)/rtl/rtl.mk

export DESIGN_NAME = amelok_logic
export DESIGN_NICKNAME = amelok_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(PROJECT_ROOT)/,$(LOGIC_SRC))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraints.sdc

# ORFS drops SDC_FILE before the post-tree hook, so the hook finds it here
export AMELOK_SDC = $(FLOW_DIR)/constraints.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
# Padding every cell by a site cut pin access from 89 to 14 CPU seconds, but the repair then
# chose other paths and setup at slow fell to -0.385 ns (-0.389 with detailed placement's
# padding alone, -0.420 with density 0.72), against -0.224 (flow bench, branch ci-flowcpu at
# ca70ddc). Density 0.50 left 2380 router violations against 2438.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cell grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_4 sg13g2_buf_8

# Port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# no decaps among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# One thread routed the same block in 23.1 CPU minutes and 23.0 wall minutes, against 21.0
# and 23.7 CPU minutes with two (flow bench, branch ci-flowcpu at ca70ddc)
export NUM_CORES = 2

# The final report's IR drop analysis feeds no figure, so it is skipped
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# ABC's delay target is the fastest clock, ckdiv
export ABC_CLOCK_PERIOD_IN_PS = 3600

# The adders are kept as Kogge-Stone modules: flattened into ABC's speed script
# they came out ripple-like, about 20 levels for 24 bits and twice the slow
# corner's budget. Wrapped operators need the hierarchical flow.
export SYNTH_WRAPPED_OPERATORS = 1
export SYNTH_WRAPPED_ADDERS = KOGGE_STONE
export OPENROAD_HIERARCHICAL = 1
