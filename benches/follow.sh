#!/usr/bin/env bash
# Runs one sign-off simulation and shows the bench's progress.log while it runs.
# usage: benches/follow.sh OUT signoff sim CONFIG BENCH --corner CORNER --out OUT [...]
set -u
out=$1
shift
mkdir -p "$(dirname "$out")"
"$@" > "$out.log" 2>&1 &
run=$!

# PROGRESS
progress=""
while kill -0 "$run" 2>/dev/null; do
  progress=$(find "$out" -name progress.log 2>/dev/null | head -n 1)
  [ -n "$progress" ] && break
  sleep 5
done
[ -n "$progress" ] && tail -n +1 -F --pid="$run" "$progress" 2>/dev/null

wait "$run"
status=$?
cat "$out.log"
exit $status
