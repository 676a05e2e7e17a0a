#!/usr/bin/env bash
# Runs every block testbench at tt, ss, ff and the four crossings, each in its own folder under
# build/crossings/CORNER/BLOCK, then writes the report of their figures.
# usage: benches/crossings.sh [JOBS] [FOLDER]
# CORNERS and DECKS (names such as sspd) narrow the run, and a narrowed run writes no report.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
jobs=${1:-1}
out=${2:-$root/build/crossings}
all_corners="tt ss ff ss_cold ff_hot_low ss_passives_low ff_passives_high"
corners=${CORNERS:-$all_corners}
decks=""
for name in ${DECKS:-}; do
  [ -f "$root/benches/${name}_tb.sp" ] || { echo "no testbench benches/${name}_tb.sp" >&2; exit 1; }
  decks="$decks $root/benches/${name}_tb.sp"
done
decks=${decks:-$(ls "$root"/benches/*_tb.sp)}

case $jobs in
  '' | *[!0-9]* | 0) echo "JOBS must be a whole number of runs of at least 1, not '$jobs'" >&2; exit 1 ;;
esac
mkdir -p "$out"
out=$(cd "$out" && pwd)

run() {
  local corner=$1 deck=$2 name folder code status
  name=$(basename "$deck" _tb.sp)
  folder=$out/$corner/$name
  rm -rf "$folder"
  mkdir -p "$folder"
  "$root/benches/corner.sh" "$corner" > "$folder/corner.sp"
  echo "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > "$folder/.spiceinit"

  TIMEFORMAT='%U %S'
  if { time (cd "$folder" && ngspice -b "$deck" > run.log 2>&1); } 2> "$folder/cpu.txt"; then
    code=0
  else
    code=$?
  fi

  # an aborted ASAP7 run can still exit 0, so the log must also end normally
  if [ "$code" -ne 0 ]; then
    status="ngspice exited with $code"
  elif [ ! -s "$folder/run.log" ]; then
    status="empty log"
  elif grep -qiE "aborted|timestep too small" "$folder/run.log"; then
    status="log reports: $(grep -m1 -iE "aborted|timestep too small" "$folder/run.log" | tr -s ' ')"
  elif ! grep -q "Simulation executed from .control section" "$folder/run.log"; then
    status="log ends before the control section did"
  else
    status=ok
  fi
  echo "$status" > "$folder/status"
  if [ "$status" = ok ]; then
    echo "$corner/$name: $folder/run.log"
  else
    echo "$corner/$name: FAILED ($status), see $folder/run.log" >&2
  fi
}

for corner in $corners; do
  for deck in $decks; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs" ]; do
      wait -n || true
    done
    run "$corner" "$deck" &
  done
done
wait
failed=$(grep -L '^ok$' "$out"/*/*/status 2>/dev/null || true)
if [ -n "${CORNERS:-}${DECKS:-}" ]; then
  echo "narrowed run, no report written"
  [ -z "$failed" ] || { echo "failed runs: $failed" >&2; exit 1; }
  exit 0
fi

commit="commit $(git -C "$root" rev-parse --short HEAD 2>/dev/null)" || commit="an unknown commit"
changes=$(GIT_OPTIONAL_LOCKS=0 git -C "$root" status --porcelain -- analog 'benches/*_tb.sp' benches/corner.sh \
  2>/dev/null || true)
if [ -n "$changes" ]; then
  commit="$commit with local changes to the blocks or their testbenches"
fi
"${PYTHON:-python3}" "$root/benches/crossings_report.py" --command "benches/crossings.sh $jobs" --source "$commit" "$out"
