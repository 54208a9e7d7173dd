#!/usr/bin/env bash
# The logic's bench: lint, the scenarios in the loop model, the Icarus reset test
set -euo pipefail

rtl=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$rtl/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/rtl_bench}
blocks=${RTL_BENCH_BLOCKS:-$root/tests/cases/blocks_tt.json}
mkdir -p "$out"
started=$(date +%s)

# lint: any warning counts as a failed check
lint_log="$out/lint.log"
set +e
verilator --lint-only -Wall --top-module pomrel_cosim "$rtl"/*.sv > "$lint_log" 2>&1
lint_status=$?
set -e
lint_warnings=$(grep -c '^%\(Warning\|Error\)' "$lint_log" || true)
if [ "$lint_status" -ne 0 ] && [ "$lint_warnings" -eq 0 ]; then
  echo "rtl_bench: verilator failed with no warning listed" >&2
  cat "$lint_log" >&2
  exit 1
fi
echo "# lint: $lint_warnings warnings"
grep '^%\(Warning\|Error\)' "$lint_log" | sed 's/^/#   /' || true

# scenarios
cmake -S "$rtl/tb" -B "$out/build" -DCMAKE_BUILD_TYPE=Release > "$out/cmake.log" 2>&1 \
  || { echo "rtl_bench: cmake failed" >&2; tail -20 "$out/cmake.log" >&2; exit 1; }
cmake --build "$out/build" -j 1 >> "$out/cmake.log" 2>&1 \
  || { echo "rtl_bench: build failed" >&2; tail -40 "$out/cmake.log" >&2; exit 1; }
"$out/build/rtl_bench" --blocks "$blocks" > "$out/scenarios.log" \
  || { echo "rtl_bench: the scenarios did not run" >&2; cat "$out/scenarios.log" >&2; exit 1; }
grep '^#' "$out/scenarios.log"

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/scenarios.log")
scenarios=$(sed -n 's/^scenarios = \([0-9][0-9]*\)$/\1/p' "$out/scenarios.log")
if [ "$(printf '%s\n' "$failures" | grep -c .)" -ne 1 ] || [ "$(printf '%s\n' "$scenarios" | grep -c .)" -ne 1 ]; then
  echo "rtl_bench: no single failures and scenarios line" >&2
  exit 1
fi

# reset test
unknowns=$("$rtl/reset_test.sh" "$out/reset")

echo "# $(( ($(date +%s) - started) )) s in all"
echo "failures = $(( failures + lint_warnings ))"
echo "scenarios = $scenarios"
echo "$unknowns"
