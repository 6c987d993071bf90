#!/usr/bin/env bash
# Trim controller through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
liberty=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A corner_lib=(
  [slow]="$liberty/sg13g2_stdcell_slow_1p08V_125C.lib"
  [fast]="$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib"
)

fail() {
  echo "flow: error: $*" >&2
  exit 1
}

# Check the tools
for tool in make yosys openroad sta klayout; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -f "$flow_home/Makefile" ] || fail "no flow in $flow_home"
for corner in slow fast; do
  [ -f "${corner_lib[$corner]}" ] || fail "no $corner Liberty at ${corner_lib[$corner]}"
done

# Keep an outer make's job server and options out of the flow, to hold it to two cores
unset MAKEFLAGS MFLAGS MAKELEVEL

# Start the flow's work folder afresh
work="$run/orfs"
rm -rf "$work"
mkdir -p "$work"
results="$work/results/ihp-sg13g2/trim_ctrl/base"
log="$work/flow.log"

# Run the flow one stage at a time
# Make starts in the work folder, because some steps leave files in the current folder.
start=$SECONDS
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage"
  if ! (cd "$work" && make -f "$flow_home/Makefile" \
          DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
          FLOW_HOME="$flow_home" NUM_CORES=2 "$stage") >>"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "stage $stage, see $log"
  fi
done
echo "flow: finished in $((SECONDS - start)) s"

# Count what detailed routing left
VIOLATIONS_ODB="$results/6_final.odb" \
  openroad -no_init -no_splash -exit "$root/flow/violations.tcl" \
  || fail "no violation count from $results/6_final.odb"

# Judge each corner on its own Liberty
for corner in slow fast; do
  SLACK_CORNER=$corner SLACK_LIBERTY="${corner_lib[$corner]}" SLACK_TOP=trim_ctrl \
  SLACK_NETLIST="$results/6_final.v" SLACK_SPEF="$results/6_final.spef" \
  SLACK_SDC="$root/flow/constraint.sdc" SLACK_REPORT="$run/slack_$corner.rpt" \
    sta -no_init -no_splash -exit "$root/flow/slack.tcl" \
    || fail "no $corner slack from $results"
done
echo "flow: done in $((SECONDS - start)) s"
