#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow

# Usage: flow/run.sh [WORK_FOLDER]

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=ihp-sg13g2
design=lna_seq

fail() {
  echo "flow: FAILED: $*" >&2
  exit 1
}

# Work folder
# Under signoff each run gets its own folder; otherwise build/flow/lna_seq.
if [[ $# -ge 1 ]]; then
  work=$1
elif [[ -n "${SIGNOFF_DIR:-}" ]]; then
  work=$SIGNOFF_DIR/flow
else
  work=$root/build/flow/$design
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Tools and kit
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"
[[ -f $flow_home/Makefile ]] || fail "no flow Makefile in $flow_home"
for tool in yosys openroad klayout python3 make; do
  command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
slow_lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib
fast_lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib
for lib in "$slow_lib" "$fast_lib"; do
  [[ -f $lib ]] || fail "missing Liberty $lib"
done

results=$work/results/$platform/$design/base
logs=$work/logs/$platform/$design/base
reports=$work/reports/$platform/$design/base

# Start from nothing, so that no earlier result is read
rm -rf "$work/results" "$work/logs" "$work/reports" "$work/objects" "$work"/step_*.log "$work/final_timing.log"

echo "flow: $design on $platform, work folder $work"
start=$SECONDS

# Flow steps
for step in synth floorplan place cts route finish; do
  echo "flow: $step ..."
  step_start=$SECONDS
  log=$work/step_$step.log
  if ! (cd "$work" && make -f "$flow_home/Makefile" \
      FLOW_HOME="$flow_home" \
      DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" \
      NUM_CORES=1 \
      "$step") >"$log" 2>&1; then
    tail -n 30 "$log"
    fail "step $step failed, see $log"
  fi
  echo "flow: $step done in $((SECONDS - step_start)) s"
done

# Final files
for file in 6_final.odb 6_final.sdc 6_final.spef 6_final.v 6_final.gds; do
  [[ -s $results/$file ]] || fail "the flow wrote no $results/$file"
done
grep -q 'sg13g2_lgcp_1' "$results/6_final.v" || fail "the clock gate sg13g2_lgcp_1 is gone from the final netlist"
grep -Eq 'set_timing_derate -early .*0\.95' "$results/6_final.sdc" || fail "the final SDC has no early derate of 0.95"
grep -Eq 'set_timing_derate -late .*1\.05' "$results/6_final.sdc" || fail "the final SDC has no late derate of 1.05"

# Slack of the final database at both corners
echo "flow: timing the final database at slow and fast ..."
timing_log=$work/final_timing.log
if ! RESULTS_DIR="$results" SLOW_LIB="$slow_lib" FAST_LIB="$fast_lib" \
    openroad -exit -no_init -threads 1 "$root/flow/report.tcl" >"$timing_log" 2>&1; then
  tail -n 30 "$timing_log"
  fail "the final timing run failed, see $timing_log"
fi
grep '^corner ' "$timing_log" | sed 's/^/flow: /'
read_figure() {
  local value
  value=$(sed -n "s/^worst $1 slack: \([-0-9.eE+]*\) ns\$/\1/p" "$timing_log")
  [[ $(wc -l <<<"$value") -eq 1 && -n $value ]] || fail "no single worst $1 slack in $timing_log"
  echo "$value"
}
setup=$(read_figure setup)
hold=$(read_figure hold)

# Detailed-route violations
# The route report lists each violation left after the last iteration; the
# router's own count must agree with it.
route_report=$reports/5_route_drc.rpt
route_metrics=$logs/5_2_route.json
[[ -f $route_report ]] || fail "no route report $route_report"
[[ -s $route_metrics ]] || fail "no route metrics $route_metrics"
listed=$(grep -c '^ *violation type' "$route_report" || true)
counted=$(python3 -c '
import json, sys
value = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("detailedroute__route__drc_errors is missing")
print(value)
' "$route_metrics") || fail "cannot read the violation count from $route_metrics"
[[ $listed -eq $counted ]] || fail "the route report lists $listed violations but the router counted $counted"

echo "flow: final netlist $results/6_final.v"
echo "flow: finished in $((SECONDS - start)) s"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $counted"
