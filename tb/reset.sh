#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/reset}
mkdir -p "$work"

# BUILD
iverilog -g2012 -o "$work/reset.vvp" "$root/tb/osc_counter_reset_tb.sv" "$root/rtl/osc_counter.sv" \
  >"$work/build.log" 2>&1 || { cat "$work/build.log" >&2; echo "reset: the Icarus build failed" >&2; exit 1; }

# RUN
cd "$work"
vvp -n reset.vvp >run.log 2>&1 </dev/null || { cat run.log >&2; exit 1; }
cat run.log
if grep -q '^error:' run.log; then
  exit 1
fi
grep -Eq '^unknown_outputs = [0-9]+$' run.log || { echo "reset: no unknown_outputs in run.log" >&2; exit 1; }
