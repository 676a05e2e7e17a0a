#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

.venv/bin/python benches/logic.py || exit 1

# reset test
reset=$(benches/logic_reset.sh) || exit 1
line=$(printf '%s\n' "$reset" | grep -E '^unknown_outputs = [0-9]+$')
if [ "$(printf '%s' "$line" | grep -c .)" -ne 1 ]; then
  echo "logic: the reset test printed no single unknown_outputs line" >&2
  exit 1
fi
echo "$line"
