#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Yosys's abc can hang under a long TMPDIR, so a short one is set
export TMPDIR=/tmp

# a make above this one (make wires2x with its commands set on the command line) passes its variables
# down in MAKEFLAGS, and the stock flow writes every variable it sees into a shell script
unset MAKEFLAGS MFLAGS MAKELEVEL

# every run starts from the RTL, so a stale stage is never reused
rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="${FLOW_CORES:-1}" finish
