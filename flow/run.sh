#!/usr/bin/env bash
# ==============================================================================
# run.sh                     vco_ctrl through the stock flow, timed
# ==============================================================================
# bash flow/run.sh: the flow in $SIGNOFF_DIR/flow, else build/flow; figures on stdout.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}" "${PDK_ROOT:?run.sh: PDK_ROOT is not set}"
if [ -n "${SIGNOFF_DIR:-}" ]; then WORK=$SIGNOFF_DIR/flow; else WORK=$ROOT/build/flow; fi
CONFIG=$ROOT/flow/config.mk
RESULTS=$WORK/results/ihp-sg13g2/vco_ctrl/base
LOGS=$WORK/logs/ihp-sg13g2/vco_ctrl/base
REPORTS=$WORK/reports/ihp-sg13g2/vco_ctrl/base

fail() { echo "run.sh: $*" >&2; exit 1; }
orfs() { make -C "$FLOW_HOME" DESIGN_CONFIG="$CONFIG" WORK_HOME="$WORK" NUM_CORES=2 "$@"; }

# ------------------------------------------------------------------- flow
rm -rf "$WORK"
mkdir -p "$WORK"
start=$(date +%s)
orfs > "$WORK/flow.log" 2>&1 || { tail -n 30 "$WORK/flow.log" >&2; fail "the flow failed: $WORK/flow.log"; }
echo "flow: $(( $(date +%s) - start )) s, $WORK"
for f in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$RESULTS/$f" ] || fail "no $RESULTS/$f"
done

# ------------------------------------------------------------------- route
violations=$(python3 -c '
import json, sys
print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' "$LOGS/5_2_route.json") \
  || fail "no violation count in $LOGS/5_2_route.json"
[[ "$violations" =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a count"
if [ "$violations" -eq 0 ] && [ -s "$REPORTS/5_route_drc.rpt" ]; then
  fail "0 violations counted, but $REPORTS/5_route_drc.rpt lists some"
fi

# ------------------------------------------------------------------- timing, one corner a session
declare -A setup hold
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  libs=$(orfs --no-print-directory print-"$key" | sed -n "s/^$key: //p")
  [ -n "$libs" ] || fail "no $key in $CONFIG"
  out=$WORK/sta_$corner.txt
  VCO_STA_LIBS=$libs VCO_STA_RESULTS=$RESULTS VCO_STA_OUT=$out VCO_CTRL_SDC=$ROOT/flow/vco_ctrl.sdc \
    openroad -no_init -no_splash -threads 1 -exit "$ROOT/flow/sta.tcl" > "$WORK/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$WORK/sta_$corner.log" >&2; fail "timing at $corner failed: $WORK/sta_$corner.log"; }
  setup[$corner]=$(awk '$1 == "setup" {print $2}' "$out")
  hold[$corner]=$(awk '$1 == "hold" {print $2}' "$out")
  [ -n "${setup[$corner]}" ] && [ -n "${hold[$corner]}" ] || fail "no slack in $out"
done
cells=$(awk '$1 == "cells" {print $2}' "$WORK/sta_slow.txt")
area=$(awk '$1 == "area" {print $2}' "$WORK/sta_slow.txt")
die=$(awk '$1 == "die" {print $2}' "$WORK/sta_slow.txt")
[ -n "$cells" ] && [ -n "$area" ] && [ -n "$die" ] || fail "no cell count or area in $WORK/sta_slow.txt"

# ------------------------------------------------------------------- figures
worst() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b ? a : b) }'; }
echo "route_violations = $violations"
echo "slack_slow_ns = $(worst "${setup[slow]}" "${hold[slow]}")"
echo "slack_fast_ns = $(worst "${setup[fast]}" "${hold[fast]}")"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "cell_count = $cells"
echo "cell_area_um2 = $area"
echo "die_area_um2 = $die"
