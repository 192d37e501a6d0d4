#!/usr/bin/env bash
# Offset controller through the kit's stock OpenROAD flow (ORFS), routed and timed at slow and fast
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath "${SIGNOFF_DIR:-.}")
platform=$FLOW_HOME/platforms/ihp-sg13g2
export RESULTS_DIR=$work/results/ihp-sg13g2/empref_ctrl/base
logs=$work/logs/ihp-sg13g2/empref_ctrl/base
export SDC_PATH=$flow/constraint.sdc

fail() { echo "flow: $*" >&2; exit 1; }

# figure NAME LOG: the number printed as "NAME = number"
figure() {
  local value
  value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -1)
  [[ $value =~ ^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$ ]] || fail "no $1 in $2"
  echo "$value"
}

# A stale run would let make skip steps
cd "$work"
for part in results logs objects reports; do
  rm -rf "$part/ihp-sg13g2/empref_ctrl"
done

make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
  > flow.log 2>&1 || { tail -30 flow.log >&2; fail "ORFS failed, see $work/flow.log"; }

# Detailed routing's own count after its last pass
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
  "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"

openroad -no_init -exit "$flow/antennas.tcl" > antennas.log 2>&1 || fail "check_antennas failed, see $work/antennas.log"
antennas=$(figure antenna_nets antennas.log)

echo "violations = $((drc + antennas))"

for corner in slow fast; do
  case $corner in
    slow) export LIBERTY=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) export LIBERTY=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  openroad -no_init -exit "$flow/timing.tcl" > "timing_$corner.log" 2>&1 \
    || fail "timing at $corner failed, see $work/timing_$corner.log"
  setup=$(figure setup_slack "timing_$corner.log")
  hold=$(figure hold_slack "timing_$corner.log")
  python3 -c 'import sys; print(f"slack_{sys.argv[1]}_ns = {min(map(float, sys.argv[2:])):.4f}")' "$corner" "$setup" "$hold"
done
