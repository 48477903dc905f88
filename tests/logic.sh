#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:=/opt/pdk}"
out=build/logic
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

# GATE-LEVEL NETLIST
CTRL_OUT=$out TMPDIR=/tmp yosys -q -l "$out/yosys.log" -c flow/ctrl_synth.tcl > /dev/null

# RUNS
failures=0
unknown=0

# name, figure, then the iverilog arguments
run() {
  local name=$1 figure=$2
  shift 2
  # The kit's cell models draw "sorry" notes on their specify blocks; they go to the log
  iverilog -g2012 -Wall -Wno-timescale -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; echo "$name: compile failed" >&2; exit 1; }
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2> "$out/$name.err" \
    || { cat "$out/$name.log" "$out/$name.err" >&2; echo "$name: simulation failed" >&2; exit 1; }
  cat "$out/$name.err" >&2
  local value
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$out/$name.log")
  [ -n "$value" ] || { cat "$out/$name.log" >&2; echo "$name: no $figure line" >&2; exit 1; }
  echo "$name: $value $figure" >&2
  if [ "$figure" = failures ]; then failures=$((failures + value)); else unknown=$((unknown + value)); fi
}

rtl=rtl/todra_ctrl.sv
gates="$out/todra_ctrl.v $cells/sg13g2_stdcell.v $cells/sg13g2_udp.v"
bench="tests/todra_ctrl_model.sv tests/todra_ctrl_tb.sv"

run bench_rtl failures $rtl $bench
run bench_rtl_short failures -Ptodra_ctrl_tb.HOLD_CYCLES=3 -Ptodra_ctrl_tb.READY_CYCLES=1 \
  -Ptodra_ctrl_tb.SEED=7 $rtl $bench
run bench_gates failures -DGATE_LEVEL $gates $bench
run reset_rtl unknown_outputs $rtl tests/todra_ctrl_reset_tb.sv
run reset_gates unknown_outputs $gates tests/todra_ctrl_reset_tb.sv

echo "failures = $failures"
echo "unknown_outputs = $unknown"
