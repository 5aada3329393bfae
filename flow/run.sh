#!/bin/bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
export TMPDIR=/tmp
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
test -f "$FLOW_HOME/Makefile" || { echo "flow: no Makefile in $FLOW_HOME" >&2; exit 1; }
for corner in ss_n40C_1v60 ff_100C_1v95; do
  test -f "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib" \
    || { echo "flow: no $corner Liberty in $PDK_ROOT" >&2; exit 1; }
done

# FLOW
started=$(date +%s)
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME=. \
    NUM_CORES="${NUM_CORES:-2}" >flow.log 2>&1 </dev/null; then
  tail -40 flow.log >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
finished=$(date +%s)

# FIGURES
FLOW_WORK="$work" openroad -no_init -no_splash -exit "$root/flow/report.tcl" >report.log 2>&1 </dev/null \
  || { cat report.log >&2; exit 1; }
grep -E '^[a-z_]+ = ' report.log
awk -v seconds=$((finished - started)) 'BEGIN { printf "flow_minutes = %.1f\n", seconds / 60 }'
