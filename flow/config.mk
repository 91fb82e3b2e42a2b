# ============================================================================
# config.mk   ORFS configuration of tune_ctrl on IHP SG13G2
# ============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = tune_ctrl
export DESIGN_NICKNAME    = tune_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/tune_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the path is passed again.
export TUNE_CTRL_SDC      = $(FLOW_DIR)/constraint.sdc

# The periods in the SDC are Tcl variables, which the platform's scan of the
# file can't read, so the mclk period is given to ABC here.
export ABC_CLOCK_PERIOD_IN_PS = 30000

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
export NUM_CORES          = 2
export OR_SEED            = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and timing repair
# ----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, at the leaves and the root.
# This block's H-tree has branches of about 18 um, so the buffer distance is
# set below that to buffer every branch. At 100 um the root drove all 16 leaf
# buffers. Dummy loads are left out, because their open outputs break the
# Liberty minimum capacitance, so the stock arguments are given in full.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 20
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets \
                            -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                            -distance_between_buffers $(CTS_BUF_DISTANCE) \
                            -dont_use_dummy_load

# Timing is repaired after the tree in POST_CTS_TCL, with the SDC read again
# so that port delays count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# The margins cover the step from estimated to extracted parasitics.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Fillers are placed ahead of the detailed router, so that its DRC count
# covers them. The platform's decap cells are left out of the list.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl
