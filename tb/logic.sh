#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# BUILD
if ! verilator --binary --timing --no-sched-zero-delay -j 2 --top-module osc_counter_tb --Mdir "$work/obj" \
    -o osc_counter_tb "$root/tb/osc_counter_tb.sv" "$root/rtl/osc_counter.sv" \
    >"$work/build.log" 2>&1 </dev/null; then
  tail -30 "$work/build.log" >&2
  echo "logic: the Verilator build failed" >&2
  exit 1
fi

# RUN
# A mismatch only raises the failure count, which the row judges, so the exit status reports
# only a broken run.
cd "$work"
./obj/osc_counter_tb >run.log 2>&1 </dev/null || { cat run.log >&2; exit 1; }
cat run.log
grep -Eq '^failures = [0-9]+$' run.log || { echo "logic: no failure count in run.log" >&2; exit 1; }
