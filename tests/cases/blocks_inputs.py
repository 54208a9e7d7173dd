"""The files that the model bench's block runs read, and one content hash over them."""

import hashlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
# the drawn oscillator cell enters as its layout script, from which make extract writes its netlist
PATTERNS = ["spice/*.spice", "layout/osc_core/*.tcl", "benches/model/*.sp", "scripts/model_bench.py",
            "scripts/benchlib.py", "scripts/spice_at"]


def inputs(root=ROOT):
    files = sorted({path for pattern in PATTERNS for path in Path(root).glob(pattern)})
    if not files:
        raise FileNotFoundError(f"none of {PATTERNS} under {root}")
    return files


def digest(root=ROOT):
    """sha256 over each input's path and bytes, in path order."""
    hashed = hashlib.sha256()
    for path in inputs(root):
        hashed.update(str(path.relative_to(root)).encode() + b"\0")
        hashed.update(path.read_bytes() + b"\0")
    return hashed.hexdigest()


if __name__ == "__main__":
    print(digest())
