#!/bin/bash
# Usage: crossings.sh CONFIG "CORNER[:vdd=V] ..." "BENCH ..."
set -u
config=$1
for run in $2; do
  corner=${run%%:*}
  at=()
  tag=$corner
  if [ "$run" != "$corner" ]; then
    at=(--at "${run#*:}")
    tag=$corner.${run#*:}
  fi
  for bench in $3; do
    log=build/crossings/$bench.$tag.log
    echo "== $config $bench $tag"
    if ! signoff sim "$config" "$bench" --corner "$corner" "${at[@]}" >"$log" 2>&1; then
      echo "$bench $tag: signoff sim exited non-zero (a row missed or a run failed), see $log"
    fi
    grep -E "^$bench |^row " "$log" || echo "$bench $tag: no figures, see $log"
  done
done
