#!/usr/bin/env bash
# Sequencer bench on the RTL and the flow's gate netlist

set -u -o pipefail

# Relative paths only, so that a copy of the project writes into its own build
cd "$(dirname "$0")/.."
work=${SIGNOFF_DIR:-build/logic/bench}
cells=${PDK_ROOT:-}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
flow_work=$work/flow
netlist=$flow_work/results/ihp-sg13g2/lna_seq/base/6_final.v

# Stop with the reason
# A failed compilation or flow run, a run that crashes or stops short, or a
# missing figure exits non-zero. Failed checks do not: their count is the figure.
stop() {
  echo "run_bench: $*"
  echo "run_bench: $*" >&2
  exit 1
}

# Inputs
[ -n "${PDK_ROOT:-}" ] || stop "PDK_ROOT is not set"
for file in rtl/lna_seq.sv rtl/lna_settle_model.sv rtl/lna_seq_tb.sv flow/run.sh \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
  [ -f "$file" ] || stop "missing $file"
done
mkdir -p "$work" || stop "cannot make $work"

# Compile, run and read one bench
# Sets checks, failures and unknowns.
run() {
  local name=$1
  shift
  local vvp=$work/lna_seq_$name.vvp
  local log=$work/lna_seq_$name.log
  echo "$name: compiling"
  if ! iverilog -g2012 -o "$vvp" "$@" > "$work/lna_seq_$name.compile.log" 2>&1; then
    sed 's/^/  /' "$work/lna_seq_$name.compile.log" >&2
    stop "$name: compilation failed"
  fi
  echo "$name: running"
  vvp -n "$vvp" > "$log" 2>&1
  local status=$?
  grep -e 'FAIL$' -e '^  rdy rose at' "$log"

  # Each figure exactly once, as a whole number
  local figure
  for figure in checks reset_unknowns bench_failures; do
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" -ne 1 ]; then
      tail -n 5 "$log" | sed 's/^/  /' >&2
      stop "$name: no single '$figure' line in $log (exit status $status)"
    fi
  done
  checks=$(sed -n 's/^checks = \([0-9]*\)$/\1/p' "$log")
  unknowns=$(sed -n 's/^reset_unknowns = \([0-9]*\)$/\1/p' "$log")
  failures=$(sed -n 's/^bench_failures = \([0-9]*\)$/\1/p' "$log")

  # The bench ends in $fatal when a check fails, and only then
  if [ "$status" -ne 0 ]; then
    if [ "$failures" -eq 0 ] || ! grep -q 'sequencer bench failed' "$log"; then
      tail -n 20 "$log" | sed 's/^/  /' >&2
      stop "$name: vvp exited with status $status"
    fi
  fi
  [ "$checks" -gt 0 ] || stop "$name: the bench made no checks"
  echo "$name: $checks checks, $failures failed, $unknowns unknown outputs after reset"
}

# RTL with the behavioural clock gate
run rtl -Wall rtl/lna_seq.sv rtl/lna_settle_model.sv rtl/lna_seq_tb.sv
rtl_checks=$checks rtl_failures=$failures rtl_unknowns=$unknowns

# Final netlist from the flow, made in this bench's own folder
# The flow's figures stay in its log; the flow bench reports them.
echo "flow: running flow/run.sh in $flow_work"
flow/run.sh "$flow_work" 2>&1 | tee "$work/flow.log" | grep --line-buffered '^flow: '
status=${PIPESTATUS[0]}
if [ "$status" -ne 0 ]; then
  tail -n 20 "$work/flow.log" | sed 's/^/  /' >&2
  stop "flow/run.sh failed with status $status, see $work/flow.log"
fi
[ -s "$netlist" ] || stop "the flow wrote no $netlist"

# Final netlist on the kit's cell models
# The flow leaves fillers out of 6_final.v; the kit models have them anyway.
run flow -DKIT_CELLS rtl/lna_settle_model.sv rtl/lna_seq_tb.sv "$netlist" \
  "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"

# Both runs go through the same sequence
[ "$checks" -eq "$rtl_checks" ] \
  || stop "the flow netlist run made $checks checks and the RTL run $rtl_checks"

echo "bench_failures = $((rtl_failures + failures))"
echo "reset_unknowns = $((rtl_unknowns + unknowns))"
