#!/usr/bin/env bash
# Reset test of lovsa_ctrl in Icarus, printing the one line unknown_outputs = N.
# usage: benches/logic_reset.sh [RTL_FOLDER]
set -uo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
rtl=$(cd "${1:-$root/rtl}" && pwd) || exit 1
build=$root/build/logic_reset
mkdir -p "$build"
rm -f "$build/logic_reset.vvp" "$build/run.log"

# the package first, then every other source
files=("$rtl/lovsa_pkg.sv")
for file in "$rtl"/*.sv; do
  [ "$file" = "$rtl/lovsa_pkg.sv" ] || files+=("$file")
done

if ! iverilog -g2012 -s logic_reset_tb -o "$build/logic_reset.vvp" "$root/benches/logic_reset.sv" \
    "${files[@]}" > "$build/compile.log" 2>&1; then
  cat "$build/compile.log" >&2
  echo "logic_reset: compile failed" >&2
  exit 1
fi

if ! timeout 300 vvp -n "$build/logic_reset.vvp" > "$build/run.log" 2>&1; then
  cat "$build/run.log" >&2
  echo "logic_reset: run failed" >&2
  exit 1
fi

result=$(grep -E '^unknown_outputs = [0-9]+$' "$build/run.log")
if [ "$(printf '%s' "$result" | grep -c .)" -ne 1 ]; then
  echo "logic_reset: no single count line in $build/run.log" >&2
  exit 1
fi
echo "$result"
