#!/usr/bin/env bash
# Runs the wake_seq testbench in Icarus and prints its two figures
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="${SIGNOFF_DIR:-$root/build/seq}"
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/wake_seq_tb.vvp" -s wake_seq_tb "$root/model/wavefilter.sv" \
  "$root/rtl/wake_seq.sv" "$root/tests/seq/wake_seq_tb.sv" >"$build/wake_seq_tb.log" 2>&1 ||
  { cat "$build/wake_seq_tb.log" >&2; exit 2; }
vvp -n "$build/wake_seq_tb.vvp" >>"$build/wake_seq_tb.log" 2>&1 ||
  { cat "$build/wake_seq_tb.log" >&2; exit 2; }

# A run that stopped before its summary has no figures, and must not pass as zero.
failures=$(sed -n 's/^failures = \([0-9]\+\)$/\1/p' "$build/wake_seq_tb.log")
unknown=$(sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p' "$build/wake_seq_tb.log")
if [[ -z "$failures" || -z "$unknown" ]]; then
  echo "wake_seq testbench printed no summary, see $build/wake_seq_tb.log" >&2
  exit 2
fi

grep ' FAIL \| unknown output' "$build/wake_seq_tb.log" >&2 || true
echo "failures = $failures"
echo "unknown_outputs = $unknown"
