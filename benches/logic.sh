#!/usr/bin/env bash
# Logic bench: the Icarus reset test with clk_div held still, then the logic's cases around the
# loop model at the parameters the model bench measured at tt, ss and ff (tests/cases/model).
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"
rtl=()
for module in mdll_pkg reset_sync ref_monitor divider registers sequencer fine_integrator lock_detector mdll_logic; do
  rtl+=("$root/rtl/$module.sv")
done
iverilog -g2012 -Wall -Wno-timescale -s reset_test -o "$work/reset_test.vvp" \
  "$root/benches/logic/reset_test.sv" "${rtl[@]}" \
  > "$work/reset_build.log" 2>&1 || { cat "$work/reset_build.log" >&2; exit 1; }
vvp -n "$work/reset_test.vvp" > "$work/reset_run.log" 2>&1 || { cat "$work/reset_run.log" >&2; exit 1; }
grep -E '^reset_(unknown_outputs|park) = [0-9]+$' "$work/reset_run.log" || { echo "logic bench: no reset result" >&2; exit 1; }

# the loop model around this tree's RTL (a no-op after make, a rebuild in a fault's copy)
make -s -C "$root" build/bin/lpmodel > "$work/model_build.log" 2>&1 \
  || { cat "$work/model_build.log" >&2; echo "logic bench: the model does not build" >&2; exit 1; }
lpmodel=$root/build/bin/lpmodel

total=0
for corner in tt ss ff; do
  params=$root/tests/cases/model/ci_$corner.params
  "$lpmodel" logic-bench "$params" --log "$work/cases_$corner.log" > "$work/logic_$corner.out" \
    || { cat "$work/logic_$corner.out" >&2; exit 1; }
  failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/logic_$corner.out")
  [ -n "$failures" ] || { echo "logic bench: no failure count at $corner" >&2; exit 1; }
  echo "failures_$corner = $failures"
  sed "s/^/$corner: /" "$work/cases_$corner.log" >&2
  total=$((total + failures))
done
echo "failures = $total"
