#!/usr/bin/env bash
# Writes the model include and parameters of one corner, as the sign-off header gives them.
# usage: benches/corner.sh CORNER [WIRES]
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
case "$1" in
  tt) model=TT temp=25 vdd=0.7 scale=1.0 ;;
  ss) model=SS temp=125 vdd=0.665 scale=1.2 ;;
  ff) model=FF temp=-40 vdd=0.735 scale=0.8 ;;
  # crossings of the supply, temperature and passive ranges, run outside sign-off
  ss_cold) model=SS temp=-40 vdd=0.665 scale=1.2 ;;
  ff_hot_low) model=FF temp=125 vdd=0.665 scale=0.8 ;;
  ss_passives_low) model=SS temp=125 vdd=0.665 scale=0.8 ;;
  ff_passives_high) model=FF temp=-40 vdd=0.735 scale=1.2 ;;
  *) echo "unknown corner $1" >&2; exit 1 ;;
esac
cat <<HEADER
* $1
.include ${PDK_ROOT:-/opt/pdk}/asap7/models/ngspice/7nm_$model.pm
.option seed=1
.temp $temp
.param vdd=$vdd
.param rscale=$scale
.param cscale=$scale
.param cwire=1.5e-16
.include "$root/analog/wires/${2:-1x}.sp"
HEADER
