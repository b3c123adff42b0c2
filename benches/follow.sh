#!/usr/bin/env bash
# Runs one bench at one corner and shows its progress file as it grows (CONFIG: signoff/mdll.toml).
# usage: benches/follow.sh BENCH CORNER
set -uo pipefail
bench=$1
corner=$2
config=${CONFIG:-signoff/mdll.toml}
name=$(basename "$config" .toml)
progress=build/signoff/$name.sim.$bench/spec/$bench/$corner/progress.log
rm -f "$progress"
${SIGNOFF:-signoff} sim "$config" "$bench" --corner "$corner" > "build/$bench-$corner.out" 2>&1 &
child=$!
echo "$bench at $corner: progress from $progress"
shown=0
while kill -0 "$child" 2>/dev/null; do
  sleep 2
  if [ -f "$progress" ]; then
    total=$(wc -l < "$progress")
    if [ "$total" -gt "$shown" ]; then
      tail -n +"$((shown + 1))" "$progress" | head -n "$((total - shown))"
      shown=$total
    fi
  fi
done
wait "$child"
status=$?
[ -f "$progress" ] && tail -n +"$((shown + 1))" "$progress"
cat "build/$bench-$corner.out"
exit $status
