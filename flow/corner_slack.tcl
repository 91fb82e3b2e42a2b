# ============================================================================
# corner_slack.tcl   Worst slacks of the routed block at one corner
# ============================================================================
set corner  $::env(SLACK_CORNER)
set results $::env(SLACK_RESULTS)
set reports $::env(SLACK_REPORTS)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
foreach library $::env(SLACK_LIBERTY) { read_liberty $library }
read_db   $results/6_final.odb
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# The SDC sets port loads after the first read, which OpenSTA takes up only
# from a fresh read of the parasitics.
read_spef $results/6_final.spef

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
set paths $reports/slack_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} \
    -digits 4 > $paths
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} \
    -digits 4 >> $paths
report_check_types -violators >> $paths

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
foreach {name side} {setup max hold min} {
    set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
    if {abs($slack) > 1e6} { error "$corner: no constrained $name path" }
    puts [format "corner_slack %s %s %.4f" $corner $name $slack]
}
