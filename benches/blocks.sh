#!/usr/bin/env bash
# Runs every block testbench at one corner, each in its own folder under build/blocks/CORNER.
# usage: benches/blocks.sh CORNER
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
corner=$1
status=0
for deck in "$root"/benches/*_tb.sp; do
  name=$(basename "$deck" _tb.sp)
  folder=$root/build/blocks/$corner/$name
  mkdir -p "$folder"
  "$root/benches/corner.sh" "$corner" > "$folder/corner.sp"
  echo "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > "$folder/.spiceinit"
  if (cd "$folder" && ngspice -b "$deck" > run.log 2>&1) && ! grep -qiE "aborted|timestep too small" "$folder/run.log"; then
    echo "$name: $folder/run.log"
  else
    echo "$name: FAILED, see $folder/run.log" >&2
    status=1
  fi
done
exit $status
