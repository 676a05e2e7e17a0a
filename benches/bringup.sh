#!/usr/bin/env bash
# Runs the loop bench outside sign-off with some blocks as behavioural stand-ins, at the typical corner.
# usage: benches/bringup.sh FOLDER BLOCKS [loop.py options]   (BLOCKS comma separated, or "none")
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$(mkdir -p "$1" && cd "$1" && pwd)
blocks=$2
shift 2
[ "$blocks" = none ] && blocks=""

"$root/benches/corner.sh" tt > "$folder/header.spice"
: > "$folder/cells.spice"
for cell in refbuf sspd pump lpf ring prescaler bias outbuf; do
  echo ".include \"$root/analog/$cell.sp\"" >> "$folder/cells.spice"
done

SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
SIGNOFF_VDD=0.7 SIGNOFF_CORNER=tt \
  "$root/.venv/bin/python" "$root/benches/loop.py" --beh "$blocks" "$@"
