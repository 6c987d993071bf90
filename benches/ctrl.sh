#!/usr/bin/env bash
# Controller bench runner
set -euo pipefail

name=${1:-}
case "$name" in
  ctrl_bench) figures=(failures cases) ;;
  ctrl_reset) figures=(unknown_outputs) ;;
  *)
    echo "error: unknown controller bench '$name', expected ctrl_bench or ctrl_reset" >&2
    exit 2
    ;;
esac
work=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
mkdir -p "$work"

# Compile from the sources
# A fault run copies the tree without building it, so nothing is taken from build/.
echo "$name: compiling into $work"
iverilog -g2012 -Wall -s "$name" -o "$work/$name.vvp" \
  rtl/trim_ctrl.sv model/heron_trim_model.sv "benches/$name.sv"

# Simulate
echo "$name: simulating"
vvp -N "$work/$name.vvp" | tee "$work/$name.log"

# Require each figure exactly once
for figure in "${figures[@]}"; do
  count=$(grep -c -E "^$figure = [0-9]+$" "$work/$name.log" || true)
  if [ "$count" != 1 ]; then
    echo "error: $name printed $figure $count times, expected once" >&2
    exit 1
  fi
done
