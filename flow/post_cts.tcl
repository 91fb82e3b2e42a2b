# ============================================================================
# post_cts.tcl   Timing repair once the clock tree is built
# ============================================================================
set ::clock_tree_built 1
source $::env(TUNE_CTRL_SDC)

# The SDC sets port loads again, which the estimate only takes up afresh.
estimate_parasitics -placement
repair_timing_helper

# legalise
detailed_placement
check_placement -verbose
