#!/usr/bin/env bash
# usage: flow/run.sh [work folder, default build/flow]; runs the stock flow from scratch
set -euo pipefail
cd "$(dirname "$0")/.."
work=$(realpath -m "${1:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}

# yosys-abc can hang under a long TMPDIR where TERM is unset or dumb
export TMPDIR=/tmp
[ -n "${PDK_ROOT:-}" ] || { echo "flow: PDK_ROOT is not set" >&2; exit 1; }

rm -rf "$work"
mkdir -p "$work"
make -f "$flow_home/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$flow_home" NUM_CORES=2 > "$work/make.log" 2>&1 || {
  tail -40 "$work/make.log"
  echo "flow: make failed, log in $work/make.log" >&2
  exit 1
}
