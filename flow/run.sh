#!/usr/bin/env bash
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
work=$(realpath -m "${1:-$(dirname "$flow_dir")/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
results=$work/results/ihp-sg13g2/dunlink_logic/base
logs=$work/logs/ihp-sg13g2/dunlink_logic/base

# Each run starts from nothing, so a stale result never stands in for a failed step.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/runtime"
mkdir -p "$work/runtime"
chmod 700 "$work/runtime"

# The flow saves its pictures through Qt, which keeps its runtime files here.
export XDG_RUNTIME_DIR=$work/runtime

# FLOW
make -C "$work" -f "$FLOW_HOME/Makefile" --no-print-directory \
  DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" finish

# PARASITICS
for corner in slow:1.12 fast:0.88; do
  RESULTS=$results CORNER=${corner%:*} CAP_SCALE=${corner#*:} \
    openroad -no_init -no_splash -exit -threads 1 -log "$logs/7_extract_${corner%:*}.log" \
    "$flow_dir/extract.tcl" > /dev/null
done
