#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-2}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# tools and kit
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib ]] || fail "PDK_ROOT does not hold ihp-sg13g2"

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# stock flow
# make runs from the work folder, so that no scratch file of the tools lands in FLOW_HOME
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the OpenROAD flow failed, see $work/flow.log"
fi
export RESULTS_DIR=$work/results/ihp-sg13g2/enndz_ctrl/base
export REPORTS_DIR=$work/reports/ihp-sg13g2/enndz_ctrl/base
logs=$work/logs/ihp-sg13g2/enndz_ctrl/base
for file in "$RESULTS_DIR/6_final.odb" "$RESULTS_DIR/6_final.spef" "$REPORTS_DIR/5_route_drc.rpt" \
    "$logs/5_2_route.json"; do
  [[ -f $file ]] || fail "$file is missing"
done

# value of one "name = number" line, which must appear exactly once
figure() {
  local name=$1 file=$2 lines
  lines=$(grep -E "^$name = " "$file" || true)
  [[ $(grep -c . <<<"$lines") -eq 1 ]] || fail "no single $name line in $file"
  [[ $lines =~ ^$name\ =\ (-?[0-9]+(\.[0-9]+)?)$ ]] || fail "line not understood in $file: $lines"
  echo "${BASH_REMATCH[1]}"
}

# a warning of the timer can mean a lost constraint, so every one stops the run
no_warnings() {
  if grep -E '^(\[WARNING|\[ERROR|Warning:|Error:)' "$1" >&2; then
    fail "warnings in $1"
  fi
}

# route violations
drc=0
while IFS= read -r line; do
  case $line in
    "violation type:"*) drc=$((drc + 1)) ;;
    *srcs:* | *bbox\ =* | *"congestion information"* | "") ;;
    *) fail "line not understood in 5_route_drc.rpt: $line" ;;
  esac
done <"$REPORTS_DIR/5_route_drc.rpt"
metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no drc count in 5_2_route.json"
[[ $metric == "$drc" ]] || fail "the drc report holds $drc violations and the route metrics $metric"

openroad -no_init -no_splash -exit "$root/flow/routed.tcl" >"$work/routed.log" 2>&1 ||
  fail "the check of the routed design failed, see $work/routed.log"
no_warnings "$work/routed.log"
antennas=$(figure antenna_violations "$work/routed.log")
cells=$(figure cells "$work/routed.log")

# slow and fast corners, one session each
export SDC_FILE=$root/flow/enndz_ctrl.sdc
declare -A slack
for corner in slow fast; do
  TIMING_CORNER=$corner openroad -no_init -no_splash -exit "$root/flow/timing.tcl" \
    >"$work/timing_$corner.log" 2>&1 || fail "timing at the $corner corner failed, see $work/timing_$corner.log"
  no_warnings "$work/timing_$corner.log"
  for check in setup hold; do
    slack[${check}_$corner]=$(figure "${check}_${corner}_ns" "$work/timing_$corner.log")
  done
done
worst=$(printf '%s\n' "${slack[@]}" | sort -g | head -n 1)

echo "route_violations = $((drc + antennas))"
echo "slack_ns = $worst"
for name in setup_slow hold_slow setup_fast hold_fast; do
  echo "${name}_ns = ${slack[$name]}"
done
echo "drc_violations = $drc"
echo "antenna_violations = $antennas"
echo "cells = $cells"
