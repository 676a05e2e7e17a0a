#!/usr/bin/env bash
# Runs the loop bench outside sign-off with some blocks as behavioural stand-ins, at the typical corner.
# usage: benches/bringup.sh FOLDER BLOCKS [loop.py options]   (BLOCKS comma separated, or "none")
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
folder=$(mkdir -p "$1" && cd "$1" && pwd)
blocks=$2
shift 2
[ "$blocks" = none ] && blocks=""

cat > "$folder/header.spice" <<HEADER
* tt
.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param cwire=1.5e-16
.include "$root/analog/wires/1x.sp"
HEADER
: > "$folder/cells.spice"
for cell in refbuf sspd pump lpf ring prescaler bias outbuf; do
  echo ".include \"$root/analog/$cell.sp\"" >> "$folder/cells.spice"
done

SIGNOFF_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
SIGNOFF_VDD=0.7 SIGNOFF_CORNER=tt \
  "$root/.venv/bin/python" "$root/benches/loop.py" --beh "$blocks" "$@"
