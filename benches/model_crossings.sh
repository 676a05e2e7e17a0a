#!/usr/bin/env bash
# Runs the model bench at the slow-cold and fast-hot crossings, outside the corners the logic's
# detector-gain table was fitted on, each in build/crossings_model/CROSSING.
# usage: benches/model_crossings.sh [FOLDER]
# LOVSA_WORKERS=1 runs the simulations of each crossing one at a time, two at once in all.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/crossings_model}
mkdir -p "$out"
out=$(cd "$out" && pwd)

run() {
  local corner=$1 folder=$out/$1
  rm -rf "$folder"
  mkdir -p "$folder"
  "$root/benches/corner.sh" "$corner" > "$folder/header.spice"
  for cell in refbuf sspd pump lpf ring prescaler bias outbuf; do
    echo ".include \"$root/analog/$cell.sp\""
  done > "$folder/cells.spice"
  local temp vdd
  temp=$(awk '$1 == ".temp" {print $2}' "$folder/header.spice")
  vdd=$(sed -n 's/^\.param vdd=//p' "$folder/header.spice")
  [ -n "$temp" ] && [ -n "$vdd" ] || { echo "$corner: no temperature or supply in its header" >&2; return 1; }
  (cd "$root" && SIGNOFF_DIR="$folder" SIGNOFF_HEADER="$folder/header.spice" SIGNOFF_NETLIST="$folder/cells.spice" \
    SIGNOFF_CORNER="$corner" SIGNOFF_TEMP="$temp" SIGNOFF_VDD="$vdd" .venv/bin/python benches/model.py) \
    > "$folder/command.log" 2>&1
}

status=0
for corner in ss_cold ff_hot_low; do
  run "$corner" &
done
for job in $(jobs -p); do
  wait "$job" || status=1
done
for corner in ss_cold ff_hot_low; do
  echo "$corner: $out/$corner/command.log"
done
exit $status
