#!/usr/bin/env bash
# logic testbench: run.sh pll_ctrl_tb | pll_ctrl_reset_tb, from the project's root
set -euo pipefail
bench=$1
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

sources=(rtl/pll_ctrl_pkg.sv rtl/pll_ctrl.sv)
[ "$bench" = pll_ctrl_tb ] && sources+=(benches/logic/plant.sv)
iverilog -g2012 -Wall -Wno-timescale -I benches/logic -o "$out/$bench.vvp" \
  "${sources[@]}" "benches/logic/$bench.sv"
vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"

# a run cut short prints no closing figure
grep -q '^checked_outputs = \|^cases = ' "$out/$bench.log"
