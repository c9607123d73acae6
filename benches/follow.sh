#!/usr/bin/env bash
# Runs sign-off simulations and shows each bench's progress.log while they run.
# usage: benches/follow.sh OUT BENCHES signoff sim CONFIG BENCH... --out OUT [...]
set -u
out=$1
benches=$2
shift 2
mkdir -p "$(dirname "$out")"
"$@" > "$out.log" 2>&1 &
run=$!

# PROGRESS
# Every bench writes its own progress.log once its run folder exists, so the logs are
# followed once all of them are there, or once the run ends.
logs=()
while kill -0 "$run" 2>/dev/null; do
  mapfile -t logs < <(find "$out" -name progress.log 2>/dev/null | sort)
  [ "${#logs[@]}" -ge "$benches" ] && break
  sleep 5
done
[ "${#logs[@]}" -gt 0 ] && tail -n +1 -F --pid="$run" "${logs[@]}" 2>/dev/null

wait "$run"
status=$?
cat "$out.log"
exit $status
