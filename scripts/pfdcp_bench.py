#!/usr/bin/env python3
"""Detector and pump bench: reference spur from the locked ripple on vctrl, the late flag's window, and dump against vctrl."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import benchlib

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias_bm", "ref_rx", "pfd", "cp", "lf", "reg_ea", "reg_pass", "band_dac", "osc_core", "outbuf",
          "div2_tspc"]
LEVELS = ["vreg", "vco"]
DECKS = {"detector": "benches/pfdcp/detector.sp", "vco": "benches/pfdcp/vco_gain.sp", "dump": "benches/cp/dump.sp"}
# A failed gmin or source stepping is only a warning when a later method converges.
FAILURE = re.compile(r"\s*(Error|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted"
                     r"|(?!.*stepping failed).*\bfailed\b", re.I)

REF_FREQUENCY = 50e6
OUTPUT_RANGE = (400e6, 800e6)
LOCK_WINDOW_LOW = 0.40
CONTROL_WINDOW_HIGH = 0.65
# cycles of the ring over which each local slope is fitted
SLOPE_SPAN = 9
# CPU seconds of each deck's ngspice run
CPU_SECONDS = {}


class BenchError(Exception):
    pass


def prepare(folder, corner):
    """Paths of the header and cells: signoff's where it gives them, else written here."""
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if not header:
        header = folder / "header.spice"
        text = subprocess.run([sys.executable, str(ROOT / "scripts/spice_at"), corner, "-", "--header-only"],
                              capture_output=True, text=True, check=True).stdout
        header.write_text(text)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        netlist = folder / "cells.spice"
        try:
            netlist.write_text("".join(benchlib.leaf(name) for name in LEAVES))
        except benchlib.BenchError as error:
            raise BenchError(str(error)) from error
    levels = folder / "levels.spice"
    levels.write_text("".join((ROOT / "spice" / f"{name}.spice").read_text() for name in LEVELS))
    return [Path(header).resolve(), Path(netlist).resolve(), levels]


def simulate(folder, name, parts):
    """One deck in its own folder, one thread. The decks run one after another, so the bench
    never holds more than the one core that signoff counts for it."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    body = (ROOT / DECKS[name]).read_text().split("\n")
    includes = [f".include {part}" for part in parts]
    (run / "run.sp").write_text("\n".join([body[0], *includes, *body[1:]]))
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    before = used.ru_utime + used.ru_stime
    with open(run / "run.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(run))).returncode
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    CPU_SECONDS[name] = used.ru_utime + used.ru_stime - before
    text = (run / "run.log").read_text()
    errors = [line.strip() for line in text.split("\n") if FAILURE.match(line)]
    if code != 0 or errors:
        raise BenchError(f"ngspice failed in {run}: {(errors or ['exit code %d' % code])[0]}")
    return text


def number(log, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if not found:
        raise BenchError(f"the run printed no {name}")
    return float(found[-1])


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = [[] for _ in names]
        for line in handle:
            values = line.split()
            if len(values) != len(names):
                raise BenchError(f"{path}: a row does not match its header")
            for column, value in zip(columns, values):
                column.append(float(value))
    return dict(zip(names, columns))


def rising_edges(times, values, level):
    edges = []
    for i in range(1, len(times)):
        if values[i - 1] < level <= values[i]:
            edges.append(times[i - 1] + (level - values[i - 1]) * (times[i] - times[i - 1]) / (values[i] - values[i - 1]))
    return edges


def ring_points(table, vdd):
    """One point a ring cycle: the mean ring supply over the cycle and the cycle's frequency."""
    times, vring, clk = table["time"], table["v(vring)"], table["v(clk)"]
    edges = rising_edges(times, clk, vdd / 2)
    points = []
    j = 0
    for a, b in zip(edges, edges[1:]):
        while j < len(times) and times[j] < a:
            j += 1
        k = j
        area = 0.0
        while k + 1 < len(times) and times[k + 1] <= b:
            area += 0.5 * (vring[k] + vring[k + 1]) * (times[k + 1] - times[k])
            k += 1
        if times[k] > times[j]:
            points.append((area / (times[k] - times[j]), 1 / (b - a)))
    return points


def gain_in_use(points, band_gain):
    """Largest df/dvctrl of a band in use, over output frequencies from 400 to 800 MHz.

    The ring is measured at band 31, the largest regulator gain G. At a frequency f whose ring supply
    needs vctrl = vring / G below the lock window, a lower band holds f, at best with vctrl at the
    window's bottom, so its gain is G's times vctrl / 0.40. Points above the control window count
    nowhere. Each slope is a straight-line fit of f against vring over SLOPE_SPAN cycles."""
    points = sorted(points)
    if len(points) < 2 * SLOPE_SPAN:
        raise BenchError(f"the ring gave only {len(points)} cycles on the ramp")
    covered = [f for _, f in points]
    if min(covered) > OUTPUT_RANGE[0] or max(covered) < OUTPUT_RANGE[1]:
        raise BenchError(f"the ramp covered {min(covered) / 1e6:.0f} to {max(covered) / 1e6:.0f} MHz, "
                         f"not all of 400 to 800 MHz")
    best = None
    half = SLOPE_SPAN // 2
    for i in range(half, len(points) - half):
        near = points[i - half:i + half + 1]
        vring, freq = points[i]
        if not OUTPUT_RANGE[0] <= freq <= OUTPUT_RANGE[1]:
            continue
        vctrl = vring / band_gain
        if vctrl > CONTROL_WINDOW_HIGH:
            continue
        mx = sum(v for v, _ in near) / len(near)
        my = sum(f for _, f in near) / len(near)
        sxx = sum((v - mx) ** 2 for v, _ in near)
        slope = sum((v - mx) * (f - my) for v, f in near) / sxx
        gain = band_gain * slope * min(1.0, vctrl / LOCK_WINDOW_LOW)
        if best is None or gain > best[0]:
            best = (gain, freq, vctrl)
    if best is None or best[0] <= 0:
        raise BenchError("no ring cycle in 400 to 800 MHz gave a rising gain")
    return best


def spur_dbc(gain, ripple):
    """Narrow-band FM: a ripple of peak amplitude A at fref moves the output by K A peak, an index of
    K A / fref, and each sideband carries half of it."""
    return 20 * math.log10(gain * ripple / (2 * REF_FREQUENCY))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    folder = Path(arguments.out or ROOT / "build/pfdcp" / arguments.corner).resolve()
    started = time.time()
    parts = prepare(folder, arguments.corner)

    detector, vco, dump = [simulate(folder, name, parts) for name in ("detector", "vco", "dump")]

    ripple_mv = max(number(detector, f"ripple_50mhz_mv_at_{tag}") for tag in ("v035", "v050", "v065"))
    errors = number(detector, "window_errors")
    band_gain = number(vco, "band31_gain")
    table = read_table(folder / "vco" / "ring.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", 0)) or max(table["v(clk)"])
    gain, at_freq, at_vctrl = gain_in_use(ring_points(table, vdd), band_gain)

    for line in detector.split("\n"):
        if re.match(r"(ripple|drift|late)_\w+ = ", line):
            print(line)
    for line in dump.split("\n"):
        if re.match(r"dump_\w+ = ", line):
            print(line)
    print(f"ripple_50mhz_max_mv = {ripple_mv:.5g}")
    print(f"band31_gain = {band_gain:.5g}")
    print(f"vco_gain_ghz_per_v = {gain / 1e9:.4g}")
    print(f"vco_gain_at_mhz = {at_freq / 1e6:.4g}")
    print(f"spur_dbc = {spur_dbc(gain, ripple_mv * 1e-3):.2f}")
    print(f"window_errors = {errors:.0f}")
    for name, seconds in CPU_SECONDS.items():
        print(f"cpu_seconds_{name} = {seconds:.1f}")
    print(f"bench_seconds = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
