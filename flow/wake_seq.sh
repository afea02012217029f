#!/usr/bin/env bash
# Runs wake_seq through the stock OpenROAD flow and prints its routed figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/seq_flow}
design=ihp-sg13g2/wake_seq/base

# Every run starts from synthesis, so no stale step is taken for a result.
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# The flow's own make must not inherit the flags of a make that called this script.
unset MAKEFLAGS MAKELEVEL MFLAGS
if ! make -C "$work" -f "$flow_home/Makefile" FLOW_HOME="$flow_home" WORK_HOME="$work" \
  DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=1 >"$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  echo "the flow stopped, see $work/flow.log" >&2
  exit 2
fi

python3 "$root/flow/figures.py" "$work/reports/$design/seq_setup_slow.rpt" \
  "$work/reports/$design/seq_hold_fast.rpt" "$work/logs/$design/5_2_route.log"
