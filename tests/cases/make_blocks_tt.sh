#!/usr/bin/env bash
# Writes blocks_tt.json, the tt block figures that the logic's bench (rtl/rtl_bench.sh) runs the
# loop model on: the model bench's block runs at tt without the model, on the circuits in spice/.
# Run it from anywhere after a change to a circuit or to what the model reads; it rewrites the
# file in place (about 4 minutes, two ngspice processes) and names the run in its "generator".
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${1:-$root/build/blocks_case/tt}
mkdir -p "$out"
python3 "$root/scripts/model_bench.py" --corner tt --blocks-only --out "$out" > "$out/bench.log"
tree=$(git -C "$root" describe --always --dirty)
python3 - "$out/blocks.json" "$here/blocks_tt.json" "$tree" <<'PY'
import datetime
import json
import sys

source, target, tree = sys.argv[1:]
blocks = json.load(open(source))
day = datetime.date.today().isoformat()
blocks["generator"] = (f"tests/cases/make_blocks_tt.sh (python3 scripts/model_bench.py --corner tt --blocks-only) "
                       f"on {tree}, {day}")
with open(target, "w") as handle:
    json.dump(blocks, handle, indent=1)
    handle.write("\n")
PY
echo "wrote $here/blocks_tt.json from $out"
