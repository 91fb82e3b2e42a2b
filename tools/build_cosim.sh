#!/usr/bin/env bash
# ============================================================================
# build_cosim.sh   Compile tune_ctrl's gate netlist for ngspice d_cosim
# ============================================================================
# usage: tools/build_cosim.sh OUT.vvp
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
output=${1:-$root/build/tune_ctrl/tune_ctrl.vvp}
work=$root/build/kit
mkdir -p "$work" "$(dirname "$output")"

# Icarus cannot compile the kit's ifnone path delays, so a run-time copy
# without those lines is compiled; the cells' functions are untouched.
sed '/ifnone/d' "$kit/sg13g2_stdcell.v" > "$work/sg13g2_stdcell.v"

iverilog -g2012 -s tune_ctrl_cosim -o "$output" \
    "$root/benches/cosim/tune_ctrl_cosim.sv" "$root/ip/tune_ctrl.v" \
    "$work/sg13g2_stdcell.v" "$kit/sg13g2_udp.v"
