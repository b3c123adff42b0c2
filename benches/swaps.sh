#!/usr/bin/env bash
# Loop bring-up record: the tt closed loop with bench stand-ins, swapping one block a run for
# its transistors (buffers, then div8, bbpd, selgen; the last swap, dstage, is `make loop-tt`).
# It takes the kit header and the cells' netlist that `make loop-tt` leaves, and runs the five
# cases side by side, one ngspice thread each, in build/swaps/CASE.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
source_run=$root/build/signoff/mdll.sim.loop/spec/loop/tt
for file in header.spice cells.spice; do
  [ -f "$source_run/$file" ] || { echo "swaps: no $source_run/$file; run make loop-tt first" >&2; exit 1; }
done

work=$root/build/swaps
rm -rf "$work"
mkdir -p "$work"
cp "$source_run/header.spice" "$source_run/cells.spice" "$work/"

declare -A cases=(
  [0_all_standins]="dstage,tapbuf,phbuf,refbuf,selgen,div8,bbpd"
  [1_buffers]="dstage,selgen,div8,bbpd"
  [2_div8]="dstage,selgen,bbpd"
  [3_bbpd]="dstage,selgen"
  [4_selgen]="dstage"
)
for name in "${!cases[@]}"; do
  mkdir -p "$work/$name"
  ( cd "$root" && SIGNOFF_DIR=$work/$name SIGNOFF_HEADER=$work/header.spice \
      SIGNOFF_NETLIST=$work/cells.spice SIGNOFF_CORNER=tt SIGNOFF_VDD=1.8 \
      python3 benches/loop.py --behavioural "${cases[$name]}" > "$work/$name/figures.txt" 2>&1 &&
      status=0 || status=$?
    echo "exit = $status" >> "$work/$name/figures.txt" ) &
done
wait

for name in $(printf '%s\n' "${!cases[@]}" | sort); do
  echo "--- $name (stand-ins: ${cases[$name]})"
  cat "$work/$name/figures.txt"
done
