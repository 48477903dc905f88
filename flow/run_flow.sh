#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
: "${NUM_CORES:=3}"
work=$root/build/flow
results=$work/results/ihp-sg13g2/todra_ctrl/base
reports=$work/reports/ihp-sg13g2/todra_ctrl/base
logs=$work/logs/ihp-sg13g2/todra_ctrl/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

fail() { echo "run_flow: $*" >&2; exit 1; }

# FLOW
# Run from the work folder: the final report writes a scratch file into its working directory
rm -rf "$work"
mkdir -p "$work"
export TODRA_ROOT=$root TMPDIR=/tmp
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" NUM_CORES="$NUM_CORES" finish) > "$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log" >&2; fail "the flow failed; log in build/flow/flow.log"; }

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "missing $file"
done

# ROUTING AND ANTENNA VIOLATIONS
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
drt=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
antenna=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$drt" ] || fail "no violation count from the detailed router in 5_2_route.log"
[ -n "$antenna" ] || fail "no antenna check in 5_2_route.log"
[ "$drc" -ge "$drt" ] || drc=$drt

# TIMING
# One corner a session, so no corner's delays leak into the other's
violations=$((drc + antenna))
setup=""
hold=""
for corner in slow fast; do
  case $corner in
    slow) lib=$liberty/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$liberty/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/constraint.sdc \
    STA_LIB=$lib STA_CORNER=$corner STA_REPORT=$work/sta_$corner.rpt \
    openroad -no_init -no_splash -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
    || { cat "$work/sta_$corner.log" >&2; fail "timing at $corner failed"; }
  figure() { sed -n "s/^corner $corner $1 \([-0-9.e+]*\)\$/\1/p" "$work/sta_$corner.log"; }
  corner_setup=$(figure setup_slack_ns)
  corner_hold=$(figure hold_slack_ns)
  slew=$(figure slew_violations)
  capacitance=$(figure capacitance_violations)
  fanout=$(figure fanout_violations)
  for value in "$corner_setup" "$corner_hold" "$slew" "$capacitance" "$fanout"; do
    [ -n "$value" ] || fail "a figure is missing at $corner; see build/flow/sta_$corner.log"
  done
  electrical=$((slew + capacitance + fanout))
  echo "$corner: setup slack $corner_setup ns, hold slack $corner_hold ns, $electrical electrical violations" >&2
  violations=$((violations + electrical))
  setup=$(echo "$setup $corner_setup" | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m}')
  hold=$(echo "$hold $corner_hold" | awk '{m = $1; for (i = 2; i <= NF; i++) if ($i < m) m = $i; print m}')
done
echo "routing: $drc DRC violations, $antenna antenna violations" >&2

printf 'violations = %d\n' "$violations"
printf 'setup_slack_ns = %.4f\n' "$setup"
printf 'hold_slack_ns = %.4f\n' "$hold"
