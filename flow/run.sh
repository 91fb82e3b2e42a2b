#!/usr/bin/env bash
# ============================================================================
# run.sh   Place and route tune_ctrl, then time both corners
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow_home=${FLOW_HOME:?FLOW_HOME is not set}

platform=ihp-sg13g2
design=tune_ctrl
variant=base
logs=$work/logs/$platform/$design/$variant
results=$work/results/$platform/$design/$variant
reports=$work/reports/$platform/$design/$variant
libraries=$flow_home/platforms/$platform/lib

fail() {
    echo "run.sh: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Place and route
# ----------------------------------------------------------------------------
# Every run starts afresh, because make would take stale results from an
# earlier run as up to date. make runs in the work folder, since some steps
# write into their current folder. The targets stop at the final report, so
# no GDS is streamed. The flow's lvs target fails as installed and is left
# out.
start=$(date +%s)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
if ! (cd "$work" && make -f "$flow_home/Makefile" \
        FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        FLOW_VARIANT="$variant" \
        "$logs/6_report.log" "$results/6_final.sdc") > "$work/flow.log" 2>&1
then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed; see $work/flow.log"
fi

for file in 6_final.odb 6_final.spef 6_final.v; do
    [[ -s $results/$file ]] || fail "$results/$file is missing"
done

# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
route_log=$logs/5_2_route.log
drc_report=$reports/5_route_drc.rpt
[[ -s $route_log ]] || fail "$route_log is missing"
[[ -f $drc_report ]] || fail "$drc_report is missing"
grep -q 'DRT-0198.*Complete detail routing' "$route_log" \
    || fail "$route_log does not show the end of detailed routing"
route_violations=$(grep -E 'Number of violations = [0-9]+\.?$' "$route_log" \
    | tail -n 1 | sed -E 's/.*= ([0-9]+)\.?$/\1/' || true)
[[ $route_violations =~ ^[0-9]+$ ]] || fail "no violation count in $route_log"
markers=$(grep -c 'violation type' "$drc_report" || true)
[[ $markers -eq $route_violations ]] \
    || fail "$drc_report lists $markers markers, the log $route_violations"

# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------
# Each corner is loaded alone, as sign-off times it.
declare -A liberty=(
    [slow]=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
)
setup=""
hold=""
for corner in slow fast; do
    log=$work/slack_$corner.log
    if ! SLACK_CORNER=$corner SLACK_LIBERTY=${liberty[$corner]} \
            SLACK_RESULTS=$results SLACK_REPORTS=$work \
            SLACK_SDC=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -exit -threads 2 \
            "$root/flow/corner_slack.tcl" > "$log" 2>&1
    then
        tail -n 20 "$log" >&2
        fail "timing at $corner failed; see $log"
    fi
    for name in setup hold; do
        value=$(grep -E "^corner_slack $corner $name -?[0-9]+\.[0-9]+$" "$log" \
            | awk '{print $4}' || true)
        [[ $(wc -w <<< "$value") -eq 1 ]] || fail "no $name slack in $log"
        if [[ $name == setup ]]; then
            setup=$(awk -v a="$value" -v b="$setup" \
                'BEGIN { print (b == "" || a < b) ? a : b }')
        else
            hold=$(awk -v a="$value" -v b="$hold" \
                'BEGIN { print (b == "" || a < b) ? a : b }')
        fi
    done
done

echo "run.sh: done in $(( $(date +%s) - start )) s in $work" >&2
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $route_violations"

# CPU time of the script and every tool it waited for
awk -v hz="$(getconf CLK_TCK)" \
    '{ printf "cpu_minutes = %.3f\n", ($14 + $15 + $16 + $17) / hz / 60 }' /proc/$$/stat
