#!/usr/bin/env bash
# Reset test of the logic in Icarus: prints reset_unknowns = N
set -euo pipefail

rtl=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/rtl}
mkdir -p "$out"

iverilog -g2012 -o "$out/reset_tb.vvp" -s reset_tb "$rtl/tb/reset_tb.sv" "$rtl"/*.sv

if ! vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" 2>&1; then
  echo "reset_test: vvp failed" >&2
  cat "$out/reset_tb.log" >&2
  exit 1
fi

# exactly one figure line, or the run is broken
figure=$(grep -x 'reset_unknowns = [0-9][0-9]*' "$out/reset_tb.log" || true)
if [ "$(printf '%s' "$figure" | grep -c .)" -ne 1 ]; then
  echo "reset_test: no single figure line in $out/reset_tb.log" >&2
  cat "$out/reset_tb.log" >&2
  exit 1
fi
echo "$figure"
