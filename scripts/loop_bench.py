#!/usr/bin/env python3
"""Whole-loop transistor runs of Pomrel at one corner, and the figures measured on them."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bias_bm", "ref_rx", "pfd", "cp", "lf", "prechg", "reg_ea", "reg_pass", "band_dac",
          "osc_core", "outbuf", "div2_tspc", "mmd23"]
LEVELS = ["vreg", "vco", "divider", "pll_analog"]
KIT_NETLIST = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
REF_PERIOD = 20e-9
REF_EDGE = 0.5e-9 / 0.8          # 0 to 100 % time of a 0.5 ns 10-90 % edge
CONTROL_EDGE = 100e-12
RUN_A_LENGTH = 1.6e-6
RUN_B_LENGTH = 3.0e-6           # the longest run b may take; it stops 0.55 us after out_en rises
LOCKED_WINDOW = 0.5e-6           # power, spur and duty are read over the last 0.5 us
MAX_STEP = "50p"                 # 32 points an 800 MHz cycle; 20 ps moved the frequency by 0.14 %
GEAR_CYCLES = 16
LOGIC_DELAY = 0.5e-9             # ref edge to a control line, as a ref-clocked flop and buffer give
CORNERS = {"tt": 1.80, "ss_hot": 1.71, "ff_cold": 1.89, "ss_cold": 1.71, "ff_hot": 1.89,
           "tt_cold": 1.80, "tt_hot": 1.80}


class BenchError(Exception):
    pass


# ---------------------------------------------------------------- run folder

def kit_cells(names):
    """The kit's standard cells that the levels and benches use, copied out of the kit's netlist."""
    text = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_NETLIST).read_text()
    found = []
    for name in sorted(names):
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise BenchError(f"the kit has no cell {name}")
        found.append(match[0])
    return "\n".join(found) + "\n"


def prepare(folder, corner):
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        if Path(header).resolve() != (folder / "header.spice").resolve():
            shutil.copy(header, folder / "header.spice")
    else:
        text = subprocess.run([sys.executable, str(ROOT / "scripts/spice_at"), corner, "-", "--header-only"],
                              capture_output=True, text=True, check=True).stdout
        (folder / "header.spice").write_text(text)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        if Path(netlist).resolve() != (folder / "cells.spice").resolve():
            shutil.copy(netlist, folder / "cells.spice")
    else:
        cells = "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in LEAVES)
        (folder / "cells.spice").write_text(cells)
    level_text = "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in LEVELS)
    (folder / "levels.spice").write_text(level_text)
    used = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", level_text + (ROOT / "benches/loop/loop.sp").read_text()))
    (folder / "kit.spice").write_text(kit_cells(used))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")


def ngspice(folder, deck, name, stimulus):
    """Run benches/loop/DECK in its own folder with the given stimulus; return the log."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    for part in ("header.spice", "cells.spice", "levels.spice", "kit.spice", ".spiceinit"):
        target = run / part
        if not target.exists():
            target.symlink_to(folder / part)
    body = (ROOT / "benches/loop" / deck).read_text().split("\n")
    text = "\n".join([body[0], ".include header.spice", ".include cells.spice", ".include levels.spice",
                      ".include kit.spice", *body[1:]])
    (run / "run.sp").write_text(text)
    (run / "stimulus.spice").write_text(stimulus)
    started = time.time()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(run)))
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {run}: {(errors or ['exit code %d' % done.returncode])[0].strip()}")
    return log, time.time() - started


def value(log, name):
    """The last 'name = number' that ngspice printed; None where the measure failed."""
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
    return float(found[-1]) if found else None


# ---------------------------------------------------------------- stimulus

def pwl(changes, initial, vdd, edge=CONTROL_EDGE):
    """A PWL source text for a logic line: initial level, then (time, level) changes with real edges."""
    points, level = [(0.0, initial)], initial
    for at, new in sorted(changes):
        if new != level:
            points += [(at, level * vdd), (at + edge, new * vdd)]
            level = new
    points[0] = (0.0, initial * vdd)
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


def band_lines(band):
    """Thermometer segment lines s0..s6 and binary b0, b1 of a band code."""
    segment = band >> 2
    lines = {f"s{i}": int(segment > i) for i in range(7)}
    lines["b0"], lines["b1"] = band & 1, (band >> 1) & 1
    return lines


def ratio_lines(divide):
    half = divide // 2
    return {f"m{i}": (half >> i) & 1 for i in range(4)}


def control_sources(schedule, vdd, names):
    """Sources for the logic's lines, each through 200 ohm: schedule is a list of (time, {line: level})."""
    lines = []
    for name in names:
        changes = [(at, levels[name]) for at, levels in schedule if name in levels]
        initial = changes[0][1]
        source = pwl(changes[1:], initial, vdd)
        lines.append(f"Vc_{name} {name}_drive 0 {source}\nRc_{name} {name}_drive {name} 200")
    return "\n".join(lines)


def reference_source(vdd, stop, first):
    """The 50 MHz reference as a trapezoid with its first rising edge (50 %) at first."""
    points, k = [(0.0, 0.0)], 0
    while first + k * REF_PERIOD < stop:
        rise = first + k * REF_PERIOD
        fall = rise + REF_PERIOD / 2
        points += [(rise - REF_EDGE / 2, 0.0), (rise + REF_EDGE / 2, vdd), (fall - REF_EDGE / 2, vdd), (fall + REF_EDGE / 2, 0.0)]
        k += 1
    return "Vref refsrc 0 PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"



# ---------------------------------------------------------------- calibration

CONTROL_NAMES = ["s0", "s1", "s2", "s3", "s4", "s5", "s6", "b0", "b1", "m0", "m1", "m2", "m3",
                 "pre", "gear", "cp_en", "pfd_rst", "div_rst", "out_en"]


def cal_trial(folder, tag, vdd, band, vctrl, divide, release=None):
    """Ring frequency at a band and control voltage; with release, also the divider's latency.
    Trials without a release run the regulated ring alone, which is what the search measures."""
    stop = 160e-9 if release is not None else 100e-9
    levels = {**band_lines(band), **ratio_lines(divide), "out_en": 1, "div_rst": 1}
    schedule = [(0.0, levels)]
    if release is not None:
        schedule.append((release, {"div_rst": 0}))
    names = [*band_lines(band)] + ([*ratio_lines(divide), "out_en", "div_rst"] if release is not None else [])
    measures = [f"meas tran t_a when v(clk)={vdd / 2} rise=5 from={stop - 50e-9}",
                f"meas tran t_b when v(clk)={vdd / 2} rise=15 from={stop - 50e-9}"]
    if release is not None:
        measures += [f"meas tran fb_first when v(fb)={vdd / 2} rise=1 from={release}",
                     f"meas tran ref_at when v(ref)={vdd / 2} rise=1 from=20n"]
    stimulus = "\n".join([
        f".param vctrl={vctrl:.5f}",
        reference_source(vdd, stop, 5e-9) if release is not None else "",
        control_sources(schedule, vdd, names),
        ".ic v(xvco.xosc.r1)=0",
        ".option method=trap",
        f".tran {MAX_STEP} {stop:.6e}",
        ".control", "run",
        *measures,
        ".endc", ""])
    deck = "cal.sp" if release is not None else "tune.sp"
    try:
        log, _ = ngspice(folder, deck, tag, stimulus)
    except BenchError:
        # A ring too slow to give the measured edges reads 0, as the search scores it. Any other
        # error stands.
        log = (folder / tag / "run.log").read_text()
        errors = [line for line in log.split("\n")
                  if re.match(r"\s*(Error|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
        if errors and all(line.strip().startswith("Error: measure") for line in errors) and value(log, "t_b") is None:
            return 0.0, None, None
        raise
    start, end = value(log, "t_a"), value(log, "t_b")
    if start is None or end is None or end <= start:
        raise BenchError(f"{tag}: the ring's edges were not measured")
    frequency = 10 / (end - start)
    if release is None:
        return frequency, None, None
    return frequency, value(log, "fb_first"), value(log, "ref_at")


def calibrate(folder, vdd, divide):
    """The band search of the logic, done on the regulated ring: the highest band at vpre whose
    frequency is at most N x 50 MHz, then the control voltage that gives N x 50 MHz there."""
    vpre = 0.5 * vdd / 1.8
    target = divide / REF_PERIOD
    code = 0
    for bit in (16, 8, 4, 2, 1):
        frequency, _, _ = cal_trial(folder, f"cal{divide}_band{code | bit}", vdd, code | bit, vpre, divide)
        if frequency <= target:          # a ring too slow to count reads 0, as the search scores it
            code |= bit
    low, _, _ = cal_trial(folder, f"cal{divide}_low", vdd, code, vpre, divide)
    high, _, _ = cal_trial(folder, f"cal{divide}_high", vdd, code, vpre + 0.1, divide)
    if not (0 < low < high):
        raise BenchError(f"N = {divide}: band {code} gives no rising tuning curve ({low:.3g} and {high:.3g} Hz)")
    vctrl = vpre + 0.1 * (target - low) / (high - low)
    release = 40e-9
    frequency, fb_first, ref_at = cal_trial(folder, f"cal{divide}_lock", vdd, code, vctrl, divide, release)
    if fb_first is None or ref_at is None:
        raise BenchError(f"N = {divide}: the divider gave no fb edge after its release")
    # The ring alone runs about 0.5 % away from the ring with the divider and output buffer on it,
    # so the control voltage is corrected once more on the loaded ring.
    corrected = vctrl + 0.1 * (target - frequency) / (high - low)
    return {"band": code, "vctrl": corrected, "frequency": frequency, "latency": fb_first - release, "vpre": vpre}


# ---------------------------------------------------------------- loop runs

def lock_count(vdd, samples, tail):
    """ngspice commands that stand in for the logic's lock detector: the run stops at each ref edge
    in samples, counts the edges at which late reads 0 (a 1 clears the count), and at 32 raises
    out_en through the series source Vopen. The run then goes on for tail more and stops."""
    return ["compose samples values " + " ".join(f"{at:.6e}" for at in samples),
            f"stop when time > {samples[0] - 1e-9:.6e}", "run",
            "let count = 0", "let k = 0", "let found = 0",
            "while k < length(samples)",
            "  let at = samples[k]", "  delete all", "  stop when time > $&at", "  resume",
            "  let level = v(late)[length(time) - 1]",
            f"  if level > {vdd / 2:.4f}", "    let count = 0", "  else", "    let count = count + 1", "  end",
            "  if count = 32", "    let found = 1", "    break", "  end",
            "  let k = k + 1",
            "end",
            "if found = 0", "  echo \"Error: late never read 0 at 32 ref edges in a row\"", "  quit 1", "end",
            f"alter vopen dc = {vdd:.4f}",
            "let t_open = time[length(time) - 1]",
            f"let t_end = t_open + {tail:.4e}",
            f"let t_window = t_end - {LOCKED_WINDOW:.4e}",
            "delete all", "stop when time > $&t_end", "resume",
            "print t_open t_end",
            "meas tran supply_a avg i(Vdd) from=$&t_window to=$&t_end"]


def loop_stimulus(vdd, start, stop, schedule, first_edge, window=None, saves=None, lock_samples=None):
    """The run's sources and analysis. out_en is the schedule's line in series with Vopen, which
    only the lock count raises. With lock_samples the lock count runs, and stop is only the
    longest the run may take."""
    saves = saves or "v(ref) v(fb) v(late) v(out_en) v(clk_out) v(xdut.vctrl) v(xdut.vc1) v(xdut.vring)"
    sources = control_sources(schedule, vdd, CONTROL_NAMES).replace(
        "Vc_out_en out_en_drive 0", "Vopen out_en_drive out_en_held dc 0\nVc_out_en out_en_held 0")
    if lock_samples is None:
        analysis = ["run"]
        if window:
            analysis.append(f"meas tran supply_a avg i(Vdd) from={window[0]:.6e} to={window[1]:.6e}")
    else:
        analysis = lock_count(vdd, lock_samples, LOCKED_WINDOW + 0.05e-6)
    # KLU is a fifth faster on these decks; it would break .noise
    return "\n".join([
        reference_source(vdd, stop, first_edge),
        sources,
        f".ic v(xdut.vctrl)={start['vctrl']:.5f} v(xdut.vc1)={start['vctrl']:.5f} v(xdut.xvco.xosc.r1)=0",
        ".option method=trap klu",
        f".tran {MAX_STEP} {stop:.6e}",
        ".control",
        f"save {saves} i(Vdd)",
        *analysis,
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"wrdata wave.txt {saves}",
        "rusage all",
        ".endc", ""])


def preset(band, divide):
    """The logic's lines while it holds a preset: band and ratio loaded, loop open, divider held."""
    return {**band_lines(band), **ratio_lines(divide), "pre": 0, "gear": 0, "cp_en": 0,
            "pfd_rst": 1, "div_rst": 1, "out_en": 1}


def first_fb(folder, tag, vdd, cal, schedule, release):
    """The first fb edge after the release, from the same deck cut short, and the receiver's delay.
    The reference stays low until after that edge, in this run and in the main one, because its
    breakpoints change ngspice's time steps and so the ring's phase by up to half a nanosecond."""
    stop = release + 60e-9
    stimulus = loop_stimulus(vdd, cal, stop, [item for item in schedule if item[0] <= release], release + 35e-9,
                             saves="v(ref) v(fb) v(refsrc)")
    stimulus = stimulus.replace("rusage all", f"meas tran fb_first when v(fb)={vdd / 2} rise=1 from={release:.6e}\n"
                                f"meas tran ref_src when v(refsrc)={vdd / 2} rise=1\n"
                                f"meas tran ref_pin when v(ref)={vdd / 2} rise=1")
    log, seconds = ngspice(folder, "loop.sp", tag, stimulus)
    fb, source, pin = value(log, "fb_first"), value(log, "ref_src"), value(log, "ref_pin")
    if None in (fb, source, pin):
        raise BenchError(f"{tag}: no fb edge within 35 ns of the divider's release")
    if fb > release + 35e-9:
        raise BenchError(f"{tag}: the first fb edge came {(fb - release) * 1e9:.1f} ns after the release")
    return fb, pin - source, seconds


def aligned_first_edge(fb, receiver_delay, error):
    """The reference's first source edge, so that it reaches the detector at fb - error."""
    return fb - error - receiver_delay


def run_a(folder, vdd, cal, step=1e-9):
    """N = 12 from a preset lock, the reference 1 ns late against the first fb edge."""
    release = 65e-9
    schedule = [(0.0, preset(cal["band"], 12)), (release, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    fb, receiver, pre_seconds = first_fb(folder, "align_a", vdd, cal, schedule, release)
    first = aligned_first_edge(fb, receiver, -step)
    stop = release + RUN_A_LENGTH
    stimulus = loop_stimulus(vdd, cal, stop, schedule, first)
    log, seconds = ngspice(folder, "loop.sp", "run_a", stimulus)
    return {"log": log, "seconds": seconds, "pre_seconds": pre_seconds, "release": release, "stop": stop}


def run_b(folder, vdd, cal8, cal16, off=1):
    """Locked at N = 8, then the register write to N = 16 whose stored code is one band above the
    calibrated one, in the logic's sequence; settle, then a locked window at 800 MHz. out_en falls
    with the synchronised write and rises with the lock count."""
    release = 65e-9
    opening = [(0.0, preset(cal8["band"], 8)), (release, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    fb, receiver, pre_seconds = first_fb(folder, "align_b", vdd, cal8, opening, release)
    first = aligned_first_edge(fb, receiver, 0.0)
    edges = [first + k * REF_PERIOD + receiver for k in range(400)]
    k0 = next(k for k, t in enumerate(edges) if t > release) + 6
    # the logic acts on reference edges, a flop and a buffer later
    at = [edge + LOGIC_DELAY for edge in edges]
    write = edges[k0] + 3e-9                      # asynchronous register write
    synced = at[k0 + 2]                           # after the two-flop synchroniser
    band = min(cal16["band"] + off, 31)
    schedule = opening + [
        (synced, {"cp_en": 0, "pfd_rst": 1, "div_rst": 1, "pre": 1, "out_en": 0}),
        (at[k0 + 7], {**band_lines(band), **ratio_lines(16)}),            # 100 ns into the precharge
        (at[k0 + 12], {"pre": 0}),                                         # precharge ends at 200 ns
        (at[k0 + 13], {"div_rst": 0, "pfd_rst": 0, "cp_en": 1, "gear": 1}),  # loop closed on one ref edge
        (at[k0 + 13 + GEAR_CYCLES], {"gear": 0})]
    # the lock count starts at the first ref edge after the gear has ended
    samples = [edge for edge in edges[k0 + 14 + GEAR_CYCLES:] if edge < write + RUN_B_LENGTH - 0.6e-6]
    stimulus = loop_stimulus(vdd, cal8, write + RUN_B_LENGTH, schedule, first, lock_samples=samples)
    log, seconds = ngspice(folder, "loop.sp", "run_b", stimulus)
    opened, stop = value(log, "t_open"), value(log, "t_end")
    if opened is None or stop is None:
        raise BenchError("run b did not report where out_en rose")
    # t_end is printed to 7 digits, and the wave may end a few fs before it
    last = last_time(folder / "run_b/wave.txt")
    if last < stop - 1e-9:
        raise BenchError(f"run b's wave ends at {last:.6e} s, before the run's end at {stop:.6e} s")
    stop = min(stop, last)
    return {"log": log, "seconds": seconds, "pre_seconds": pre_seconds, "release": release, "write": write,
            "stop": stop, "window": (stop - LOCKED_WINDOW, stop), "band": band, "folder": folder / "run_b"}


def last_time(wave):
    """The time of the last point of a wrdata file."""
    with open(wave, "rb") as handle:
        handle.seek(0, os.SEEK_END)
        handle.seek(max(0, handle.tell() - 4096))
        lines = [line for line in handle.read().split(b"\n") if line.strip()]
    try:
        return float(lines[-1].split()[0])
    except (IndexError, ValueError):
        raise BenchError(f"{wave} has no readable last line") from None


def gate_opening(run, vdd):
    """Where out_en rose after the write, which must be before the locked window starts."""
    times = []
    with open(run["folder"] / "wave.txt") as handle:
        names = handle.readline().split()
        column = names.index("v(out_en)")
        level = None
        for line in handle:
            values = line.split()
            if not values:
                continue
            high = float(values[column]) > vdd / 2
            if level is not None and high and not level and float(values[0]) > run["write"]:
                times.append(float(values[0]))
            level = high
    if not times:
        raise BenchError("out_en never rose after the write: the lock count never reached 32 in run b")
    if times[0] > run["window"][0]:
        raise BenchError(f"out_en rose only {(times[0] - run['write']) * 1e6:.3f} us after the write, "
                         "inside the locked window of run b")
    if len(times) > 1:
        raise BenchError(f"out_en rose {len(times)} times after the write: lock was lost in run b")
    return times[0]


# ---------------------------------------------------------------- figures

def tool(name, *arguments):
    binary = Path(os.environ.get("POMREL_TOOLS", ROOT / "build/tools")) / name
    if not binary.exists():
        raise BenchError(f"{binary} is not built (make tools)")
    done = subprocess.run([str(binary), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{name} failed: {done.stderr.strip()}")
    return {key: float(number) for key, number in re.findall(r"(?m)^(\w+) = (\S+)", done.stdout)}


def steps(log):
    found = re.search(r"(?m)^Total iterations\s*=\s*(\d+)|totiter\s*=\s*(\d+)", log)
    points = re.search(r"(?m)Transient timepoints\s*=\s*(\d+)", log)
    return int(points[1]) if points else None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS.get(arguments.corner, 1.8)))
    folder = Path(arguments.out or ROOT / "build/loop" / arguments.corner).resolve()
    prepare(folder, arguments.corner)

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {divide: pool.submit(calibrate, folder, vdd, divide) for divide in (8, 12, 16)}
        cal = {divide: job.result() for divide, job in jobs.items()}
    for divide, found in cal.items():
        print(f"# N = {divide}: band {found['band']}, {found['frequency'] / 1e6:.1f} MHz loaded before the last "
              f"correction, vctrl {found['vctrl']:.4f} V, divider latency {found['latency'] * 1e9:.3f} ns")

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(run_a, folder, vdd, cal[12])
        second = pool.submit(run_b, folder, vdd, cal[8], cal[16])
        a, b = first.result(), second.result()

    opened = gate_opening(b, vdd)
    wave_a, wave_b = folder / "run_a/wave.txt", folder / "run_b/wave.txt"
    lock_a = tool("locktime", "--wave", wave_a, "--ref", "v(ref)", "--fb", "v(fb)", "--vth", vdd / 2,
                  "--from", a["release"], "--series", folder / "run_a/phase.csv")
    lock_b = tool("locktime", "--wave", wave_b, "--ref", "v(ref)", "--fb", "v(fb)", "--vth", vdd / 2,
                  "--from", b["write"], "--series", folder / "run_b/phase.csv")
    pulses_a = tool("pulses", "--wave", wave_a, "--node", "v(clk_out)", "--vdd", vdd, "--from", a["release"])
    pulses_b = tool("pulses", "--wave", wave_b, "--node", "v(clk_out)", "--vdd", vdd, "--from", 10e-9,
                    "--duty-from", b["window"][0])
    spur = tool("spur", "--wave", wave_b, "--node", "v(clk_out)", "--vth", vdd / 2, "--fref", 1 / REF_PERIOD,
                "--from", b["window"][0], "--to", b["window"][1])
    supply = value(b["log"], "supply_a")
    if supply is None:
        raise BenchError("the supply current over the locked window was not measured")

    print(f"# run a: N = 12, band {cal[12]['band']}, 1 ns reference step; run b: N = 8 to 16, band {b['band']}")
    print(f"# run b: out_en rose {(opened - b['write']) * 1e6:.3f} us after the write, from the lock count")
    print(f"lock_error_ps = {lock_a['lock_error_ps']:.2f}")
    print(f"lock_error_ps = {lock_b['lock_error_ps']:.2f}")
    print(f"pulse_min_ps = {pulses_a['pulse_min_ps']:.1f}")
    print(f"pulse_min_ps = {pulses_b['pulse_min_ps']:.1f}")
    print(f"swing_min_pct = {pulses_a['swing_min_pct']:.1f}")
    print(f"swing_min_pct = {pulses_b['swing_min_pct']:.1f}")
    print(f"power_mw = {-supply * vdd * 1e3:.3f}")
    print(f"spur_dbc = {spur['spur_dbc']:.2f}")
    print(f"static_phase_ps = {lock_b['static_phase_ps']:.2f}")
    print(f"duty_min_pct = {pulses_b['duty_min_pct']:.2f}")
    print(f"duty_max_pct = {pulses_b['duty_max_pct']:.2f}")
    print(f"relock_us = {lock_b['settle_us']:.3f}")
    print(f"peak_error_a_ps = {lock_a['peak_error_ps']:.1f}")
    print(f"settle_a_us = {lock_a['settle_us']:.3f}")
    for tag, run in (("a", a), ("b", b)):
        points = steps(run["log"])
        print(f"run_{tag}_minutes = {(run['seconds'] + run['pre_seconds']) / 60:.2f}")
        if points:
            print(f"run_{tag}_steps_per_s = {points / run['seconds']:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
