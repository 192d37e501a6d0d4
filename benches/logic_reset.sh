#!/usr/bin/env bash
# Icarus reset test of the offset controller; prints reset_tc_failures = N and reset_unknowns = N,
# and exits 1 when a check of the TC code lines failed, since the logic bench reads only the
# reset figures
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/logic_reset}}
mkdir -p "$out"

iverilog -g2012 -o "$out/logic_reset.vvp" -s logic_reset_tb \
  "$root/rtl/empref_ctrl.sv" "$root/benches/logic_reset_tb.sv"

# vvp exits 0 when its events run out early, so only the last line proves a whole run
vvp -n "$out/logic_reset.vvp" | tee "$out/logic_reset.log"

grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/logic_reset.log" || {
  echo "logic_reset: no reset_unknowns line" >&2
  exit 1
}

tc_failures=$(sed -n 's/^reset_tc_failures = \([0-9][0-9]*\)$/\1/p' "$out/logic_reset.log")
[[ -n $tc_failures ]] || {
  echo "logic_reset: no reset_tc_failures line" >&2
  exit 1
}
(( tc_failures == 0 )) || {
  echo "logic_reset: $tc_failures checks of the TC code lines failed" >&2
  exit 1
}
