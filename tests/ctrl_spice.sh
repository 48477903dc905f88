#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"
netlist=$root/build/ctrl/todra_ctrl.spice
[ -f "$netlist" ] || { echo "missing $netlist: run make ctrl-netlist" >&2; exit 1; }

run() {
  local vdd=$1 dir=$root/build/ctrl/spice_$1
  mkdir -p "$dir"
  {
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    for model in mosvar psp103 psp103_nqs r3_cmc; do
      echo "osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi"
    done
  } > "$dir/.spiceinit"
  {
    echo ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt"
    echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    echo ".include $netlist"
    echo ".param vdd=$vdd"
  } > "$dir/ctrl_corner.inc"
  (cd "$dir" && ngspice -b "$root/tests/ctrl_netlist.sp" > run.log 2>&1)
}

# Both supplies at once, one thread each
run 1.2 & first=$!
run 1.08 & second=$!
wait $first
wait $second

status=0
for vdd in 1.2 1.08; do
  log=$root/build/ctrl/spice_$vdd/run.log
  if grep -q -i 'error\|failed' "$log"; then
    grep -i 'error\|failed' "$log" >&2
    status=1
  fi
  suffix=$(echo "$vdd" | tr . v)
  for name in hold_cycles ready_cycles clk_to_pd_ns disable_ns disable_skew_ns reset_to_pd_ns; do
    value=$(sed -n "s/^$name = \([-0-9.e+]*\)\$/\1/p" "$log")
    [ -n "$value" ] || { echo "no $name at $vdd V in $log" >&2; status=1; continue; }
    echo "${name}_${suffix} = $value"
  done
done
exit $status
