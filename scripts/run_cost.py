#!/usr/bin/env python3
"""Process-minutes of each bench in a sign-off run: for every run folder left in build/signoff,
the time from its deck being written to its log's last write, summed by configuration and bench.
Each ngspice process is single-threaded, so on a machine with no more processes than cores this is
close to its CPU time; under a heavier load it reads high."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

DECKS = ("run.sp", "run.cir")


def runs(top):
    """(configuration, part, bench, seconds) of every folder that holds a deck and its log."""
    for log in Path(top).rglob("run.log"):
        folder = log.parent
        deck = next((folder / name for name in DECKS if (folder / name).exists()), None)
        if deck is None:
            continue
        parts = folder.relative_to(top).parts
        if len(parts) < 3:
            continue
        yield parts[0], parts[1], parts[2], max(0.0, log.stat().st_mtime - deck.stat().st_mtime)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", nargs="?", default="build/signoff")
    arguments = parser.parse_args()
    found = defaultdict(lambda: [0.0, 0])
    for config, part, bench, seconds in runs(Path(arguments.top)):
        found[(config, part, bench)][0] += seconds
        found[(config, part, bench)][1] += 1
    if not found:
        print(f"error: no run folders under {arguments.top}", file=sys.stderr)
        return 1
    print("| configuration | part | bench | runs | process-minutes |")
    print("|---|---|---|---|---|")
    for (config, part, bench), (seconds, count) in sorted(found.items()):
        print(f"| {config} | {part} | {bench} | {count} | {seconds / 60:.1f} |")
    print(f"| all | | | {sum(c for _, c in found.values())} | {sum(s for s, _ in found.values()) / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
