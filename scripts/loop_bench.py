#!/usr/bin/env python3
"""Closed-loop runs of Pomrel at one corner, and the figures measured on them.

Run (b) with the logic co-simulated starts at reset: the logic waits 64 ref cycles while the
writer restores two stored codes, presets point 0 and counts 24 cycles to lock, and only then can
point 4 be written. That is about 5.8 us of simulated time. On the whole transistor loop a tt run
of it was stopped unfinished after 49 minutes, against the specification's 30 minutes a corner,
so run (b) takes the specification's two-run form:

- settle_b, the settling run: every analog block in transistors except the ring and the feedback
  divider, which follow ring_fit's curves at the corner and the divider's measured first-edge
  latency, with the logic co-simulated through d_cosim from reset to the relock at point 4. It
  ends 2 us after the point write, or a few cycles after the lock flag rises again if that is
  later, so the record holds the relock's settling and the 25 cycles its figures are read over.
- run_t, transistors alone: N = 16 at the calibrated code and voltage, started in lock with fb
  0.15 ns late and run for 1 us. The ring's frequency before the loop's first correction must be
  within 0.03 % of 800 MHz, its first ten ref cycles show 16 ring cycles in every fb period and a
  pump charge that follows each cycle's phase error, the whole 1 us gives power, and its last
  0.5 us spur and duty.

Run (a), the 1 ns reference step at N = 12 that model_match compares with the model's own step at
the same ratio and length, runs on the whole transistor loop with its logic lines held by sources
as they stand after a preset. It runs 2 us: the step's phase error drifts by about 100 ps over
the microsecond after it first settles, so a run cut at settling plus 25 cycles would read its
locked figures on that drift. At 1.6 us the tt run's error still sat near +64 ps from 0.8 to
1.3 us and fell to 4 ps by 1.6 us, 63 ps over the last 25 cycles, and locktime refused it. At
N = 8 that drift is slower on transistors than in the model, and the step settled in 0.420 us against the model's 0.581 at tt, so it stays at N = 12.

The model's block runs come first, because the calibration starts from their curves: the band and
control voltage for N = 8, 12 and 16 from the model, then two or three trials in the loop's deck
with the loop open at N = 12 and 16 and one at N = 8, whose figures only the settling run's
stand-ins use, and one trial of the ring alone for the band the search may keep at N = 16. Then run (a), the settling run and run (t) go side by side. The comment lines ahead of the figures name the run
that makes each one, and the comment lines at the end give each part's CPU minutes.
"""

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import benchlib
from benchlib import BenchError

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["vreg", "vco", "divider", "pll_analog"]
REF_PERIOD = 20e-9
REF_EDGE = 0.5e-9 / 0.8          # 0 to 100 % time of a 0.5 ns 10-90 % edge
CONTROL_EDGE = 100e-12
STEP_RATIO = 12
RUN_A_LENGTH = 2.0e-6
LOCKED_WINDOW = 1e-6             # power is read over run t's last 1 us
SPUR_WINDOW = 0.5e-6             # spur and duty over its last 0.5 us, clear of the start error's correction
SETTLE_WINDOW = 25               # reference cycles that locktime reads the locked figures over
FREQUENCY_TOLERANCE = 3e-4       # run t's ring against N x 50 MHz at the calibrated control voltage
MAX_STEP = "50p"                 # 25 points an 800 MHz cycle; at 20 ps the ring alone runs 0.5 % faster
SOLVER = "method=trap klu"       # for the loop's decks: KLU is a fifth faster there (it would break .noise)
# Looser step tolerances were measured and left: a charge floor of 3e-14 C against ngspice's 1e-14
# took a fifth of the settling run's Newton iterations at tt with its figures there within their
# resolution, but moved its lock_error from 30.18 to 46.27 ps at ss_hot and from 13.68 to 42.31 ps
# at ff_cold (relock 1.437 to 1.457 us); in run (t) it moved the pump's charge per cycle
# (doc/failures.md).
STARTED = time.time()
CORNERS = {"tt": 1.80, "ss_hot": 1.71, "ff_cold": 1.89, "ss_cold": 1.71, "ff_hot": 1.89,
           "tt_cold": 1.80, "tt_hot": 1.80}


# ---------------------------------------------------------------- run folder

def prepare(folder, corner):
    decks = "".join(path.read_text() for path in sorted((ROOT / "benches/loop").glob("*.sp")))
    benchlib.prepare(folder, corner, LEVELS, set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", decks)))


SPENT = []                       # (run name, CPU seconds) of every ngspice run of the bench
SPENT_LOCK = threading.Lock()


def ngspice(folder, deck, name, stimulus):
    """Run benches/loop/DECK in FOLDER/NAME with the given stimulus; return the log and seconds."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    logic = run / "logic.spice"
    if not logic.exists():
        logic.symlink_to(ROOT / "benches/loop/logic.spice")
    runner = benchlib.Runner(folder)
    try:
        log, seconds, _ = runner.run(ROOT / "benches/loop" / deck, name, stimulus)
    finally:
        with SPENT_LOCK:
            SPENT.extend(runner.cpu)
    if (run / "wave.txt").exists():
        flush_subnormals(run / "wave.txt")
    return log, seconds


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


LOOP_TRIALS = 3
RELEASE = 65e-9                  # the divider's release and the loop's closing in runs a and t


def ring_trial(folder, tag, vdd, band, vctrl):
    """The regulated ring's frequency alone at a band and control voltage, as the search measures it."""
    stop = 100e-9
    stimulus = "\n".join([
        f".param vctrl={vctrl:.5f}",
        control_sources([(0.0, band_lines(band))], vdd, [*band_lines(band)]),
        ".ic v(xvco.xosc.r1)=0",
        ".option method=trap",
        f".tran {MAX_STEP} {stop:.6e}",
        ".control", "run",
        f"meas tran t_a when v(clk)={vdd / 2} rise=5 from={stop - 50e-9}",
        f"meas tran t_b when v(clk)={vdd / 2} rise=15 from={stop - 50e-9}",
        ".endc", ""])
    try:
        log, _ = ngspice(folder, "tune.sp", tag, stimulus)
    except BenchError:
        # A ring too slow to give the measured edges reads 0, as the search scores it. Any other
        # error stands.
        log = (folder / tag / "run.log").read_text()
        errors = [line for line in log.split("\n") if benchlib.FAILURE.match(line)]
        if errors and all(line.strip().startswith("Error: measure") for line in errors) and value(log, "t_b") is None:
            return 0.0
        raise
    start, end = value(log, "t_a"), value(log, "t_b")
    if start is None or end is None or end <= start:
        raise BenchError(f"{tag}: the ring's edges were not measured")
    return 10 / (end - start)


def next_control(trials, target, slope):
    """The control voltage for the target frequency from the (vctrl, frequency) trials so far: the
    secant through the last two where they are far enough apart to give a slope, else the given
    slope through the last one."""
    if not trials or not slope > 0 or not target > 0:
        raise BenchError("no trial or no slope to correct the control voltage from")
    control, frequency = trials[-1]
    if not frequency > 0:
        raise BenchError(f"the ring gave no frequency at {control:.4f} V")
    if len(trials) >= 2:
        (v0, f0), (v1, f1) = trials[-2:]
        if abs(v1 - v0) >= 0.2e-3:
            measured = (f1 - f0) / (v1 - v0)
            if not slope / 3 < measured < slope * 3:
                raise BenchError(f"the ring's slope between {v0:.4f} and {v1:.4f} V is {measured / 1e9:.2f} GHz/V, "
                                 f"against {slope / 1e9:.2f} from the block curves")
            slope = measured
    return control + (target - frequency) / slope


def calibrate(folder, vdd, divide, estimate, refine=True):
    """The search's band and the control voltage for N x 50 MHz, from the block curves' estimate,
    refined on the ring in the loop's own deck while the loop is still open. We refine there
    because 1 mV of control is 2 to 3 MHz at 800 MHz, finer than the block curves, and because the
    ring ran about 0.05 % faster there than in a deck of its own with the same loads (tt), more
    than run t may start off. The last trial runs past the divider's release and gives the first
    fb edge that the main run's reference is aligned to, so it is run at the final voltage. Without
    refine, one aligned trial at the estimate gives the band, latency and frequency that the
    settling run's stand-ins need."""
    target = divide / REF_PERIOD
    band, slope = int(estimate["band"]), estimate["slope_hz_per_v"]
    control, trials = estimate["vctrl_v"], []
    for k in range(LOOP_TRIALS if refine else 1):
        found = loop_trial(folder, f"align{divide}_{k + 1}", vdd, band, control, divide)
        trials.append((control, found["frequency"]))
        close = abs(found["frequency"] / target - 1) <= FREQUENCY_TOLERANCE / 2
        if close or not refine or k == LOOP_TRIALS - 1:
            return {"band": band, "kept": int(estimate["kept_band"]), "vctrl": control, "trials": trials,
                    "estimate": estimate["vctrl_v"], "latency": found["fb"] - RELEASE, "slope": slope, **found}
        control = next_control(trials, target, slope)
        if len(trials) >= 2 and abs(trials[-1][0] - trials[-2][0]) >= 0.2e-3:
            slope = (trials[-1][1] - trials[-2][1]) / (trials[-1][0] - trials[-2][0])


def loop_trial(folder, tag, vdd, band, control, divide):
    """The ring's frequency in the loop's deck from the loop's closing to the first fb edge, the
    first cycle of a run started in lock, and that edge and the receiver's delay. The reference
    stays low until after that edge, in this run and in the main one, because its breakpoints
    change ngspice's time steps and so the ring's phase by up to half a nanosecond. The closing
    itself slows the ring by 0.02 to 0.04 % (tt, ff_cold), so the frequency is not read before it."""
    schedule = [(0.0, preset(band, divide)), (RELEASE, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    stop = RELEASE + 40e-9        # the reference's edge at release + 35 ns reaches the pin about 0.4 ns later
    stimulus = loop_stimulus(vdd, {"vctrl": control}, stop, schedule, RELEASE + 35e-9,
                             saves="v(ref) v(fb) v(refsrc) v(xdut.clk)")
    log, seconds = ngspice(folder, "loop.sp", tag, stimulus)
    table = benchlib.read_table(folder / tag / "wave.txt")
    times = table["time"]
    ring = rising_edges(times, table["v(xdut.clk)"], vdd / 2)
    fb = [edge for edge in rising_edges(times, table["v(fb)"], vdd / 2) if edge > RELEASE]
    source = rising_edges(times, table["v(refsrc)"], vdd / 2)
    pin = rising_edges(times, table["v(ref)"], vdd / 2)
    if not fb or not source or not pin:
        raise BenchError(f"{tag}: no fb edge or no reference edge within 40 ns of the divider's release")
    if fb[0] > RELEASE + 35e-9:
        raise BenchError(f"{tag}: the first fb edge came {(fb[0] - RELEASE) * 1e9:.1f} ns after the release")
    frequency = divide / REF_PERIOD * (1 + frequency_offset(ring, RELEASE, fb[0], divide / REF_PERIOD))
    return {"frequency": frequency, "fb": fb[0], "receiver": pin[0] - source[0]}


def kept_band(folder, vdd, divide, band):
    """The band the search keeps: the one above when that runs within one count (1/32) of the
    target at vpre, because the search counts fb edges over 32 ref cycles."""
    if band >= 31:
        return band
    vpre = 0.5 * vdd / 1.8
    above = ring_trial(folder, f"cal{divide}_band{band + 1}", vdd, band + 1, vpre)
    return band + 1 if above <= divide / REF_PERIOD * (1 + 1 / 32) else band


# ---------------------------------------------------------------- loop runs

def loop_stimulus(vdd, start, stop, schedule, first_edge, window=None, saves=None):
    """The run's sources and analysis, with the logic's lines held by the schedule's sources."""
    saves = saves or "v(ref) v(fb) v(late) v(out_en) v(clk_out) v(xdut.vctrl) v(xdut.vc1) v(xdut.vring)"
    analysis = ["run"]
    if window:
        analysis.append(f"meas tran supply_a avg i(Vdd) from={window[0]:.6e} to={window[1]:.6e}")
    return "\n".join([
        reference_source(vdd, stop, first_edge),
        control_sources(schedule, vdd, CONTROL_NAMES),
        f".ic v(xdut.vctrl)={start['vctrl']:.5f} v(xdut.vc1)={start['vctrl']:.5f} v(xdut.xvco.xosc.r1)=0",
        f".option {SOLVER}",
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


def aligned_first_edge(fb, receiver_delay, error):
    """The reference's first source edge, so that it reaches the detector at fb - error."""
    return fb - error - receiver_delay


def run_a(folder, vdd, cal, step=1e-9):
    """N = 8 from a preset lock, the reference 1 ns late against the first fb edge."""
    release = RELEASE
    schedule = [(0.0, preset(cal["band"], STEP_RATIO)), (release, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    first = aligned_first_edge(cal["fb"], cal["receiver"], -step)
    stop = release + RUN_A_LENGTH
    stimulus = loop_stimulus(vdd, cal, stop, schedule, first)
    log, seconds = ngspice(folder, "loop.sp", "run_a", stimulus)
    return {"log": log, "seconds": seconds, "release": release, "stop": stop}


def flush_subnormals(wave):
    """Write 0 for the subnormal numbers that a node decaying through its driver's resistor
    reaches, because the measurement tools reject them as unreadable."""
    text = wave.read_text()
    cleaned = re.sub(r"-?\d\.\d+e-3[0-9]{2}\b", "0.000000000000e+00", text)
    if cleaned != text:
        wave.write_text(cleaned)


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
    """Where out_en rose after the write: once, and by the run's end."""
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
    if len(times) > 1:
        raise BenchError(f"out_en rose {len(times)} times after the write: lock was lost in run b")
    return times[0]


# ---------------------------------------------------------------- logic co-simulated

COSIM = Path(os.environ.get("POMREL_COSIM", ROOT / "build/cosim/pomrel_cosim.so"))
COSIM_DELAY = 0.4e-9             # ref edge to a line is about 0.5 ns with the bridge's 100 ps edge
RESET_RELEASE = 40e-9
WRITE_HOLD = 4 * REF_PERIOD
WRITE_GAP = 2 * REF_PERIOD
WRITE_PHASE = 7.3e-9             # writes land this long after a reference edge at the source
POINT_WRITE_AFTER_LOCK = 43e-9
RELOCK_LIMIT = 4.0e-6            # longest the relock may take before the run gives up
LOCK_FLAG_TAIL = 3               # reference cycles after the lock flag, so out_en is in the record
SETTLE_RECORD = 2.0e-6           # shortest record after the point write, for the relock's last 25 cycles


def logic_models(vdd):
    if not COSIM.exists():
        raise BenchError(f"{COSIM} is not built (make cosim)")
    stale = [path.name for path in (ROOT / "rtl").glob("*.sv") if path.stat().st_mtime > COSIM.stat().st_mtime]
    if stale:
        raise BenchError(f"{COSIM} is older than {', '.join(sorted(stale))} (make cosim)")
    return "\n".join([
        f".model logic d_cosim(simulation=\"{COSIM}\" delay={COSIM_DELAY:.3e})",
        f".model logic_in adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd:.4f} t_rise={CONTROL_EDGE:.3e} t_fall={CONTROL_EDGE:.3e})",
        ".model writes d_source(input_file=\"writes.txt\")",
        "Awrites [d_a2 d_a1 d_a0 d_d7 d_d6 d_d5 d_d4 d_d3 d_d2 d_d1 d_d0] writes"])


def write_port(first_edge, writes, vdd):
    """Register writes at the minimum timing that the writer must keep: wr_en high for 4 ref cycles
    and low for 2 between writes, address and data held while wr_en is high. Returns the d_source
    table for address and data, the wr_en source and the time after the last write."""
    start = first_edge + math.ceil((RESET_RELEASE + 2 * REF_PERIOD - first_edge) / REF_PERIOD) * REF_PERIOD
    at = start + WRITE_PHASE
    table, rises = [], []
    for address, data in writes:
        bits = [(address >> i) & 1 for i in (2, 1, 0)] + [(data >> i) & 1 for i in range(7, -1, -1)]
        table.append(f"{at:.6e} " + " ".join(f"{bit}s" for bit in bits))
        rises.append(at)
        at += WRITE_HOLD + WRITE_GAP
    # address and data of the point write, set long before its wr_en rises
    table.append(f"{at:.6e} " + " ".join(f"{bit}s" for bit in [0, 0, 0] + [(4 >> i) & 1 for i in range(7, -1, -1)]))
    points = [(0.0, 0)]
    for rise in rises:
        points += [(rise, 1), (rise + WRITE_HOLD, 0)]
    source = pwl(points[1:], 0, vdd)
    return "0 " + " ".join(["0s"] * 11) + "\n" + "\n".join(table) + "\n", \
        f"Vwrite wr_en_held 0 {source}\nVpoint wr_en wr_en_held dc 0", at


def relock_control(vdd, saves, stop):
    """ngspice commands for run (b) with the logic: run to the lock flag at point 0, write point 4
    a little later, and run to a few cycles after the lock flag rises again, or to SETTLE_RECORD
    after the write if that is later. The lock flag now rises about 1.38 us after the write, and
    the slowest relock seen here (0.917 us at ss_hot) plus the 25 cycles that locktime reads ends
    1.42 us after it, so a record cut at the flag would leave that corner about 20 ns to spare."""
    half = vdd / 2
    tail = LOCK_FLAG_TAIL * REF_PERIOD
    lines = [
        f"save {saves}",
        f"stop when v(lock) > {half:.4f}", "run",
        "let t_lock_a = time[length(time) - 1]",
        f"if t_lock_a > {stop - 1e-9:.4e}", "  echo \"Error: the lock flag never rose at point 0\"", "  quit 1", "end",
        f"let t_write = t_lock_a + {POINT_WRITE_AFTER_LOCK:.4e}",
        "delete all", "stop when time > $&t_write", "resume",
        f"alter vpoint dc = {vdd:.4f}",
        f"let t_release = t_write + {WRITE_HOLD:.4e}",
        "delete all", "stop when time > $&t_release", "resume",
        "alter vpoint dc = 0",
        f"let t_cleared = t_write + {8 * REF_PERIOD:.4e}",
        "delete all", "stop when time > $&t_cleared", "resume",
        f"if v(lock)[length(time) - 1] > {half:.4f}",
        "  echo \"Error: the lock flag did not fall after the point write\"", "  quit 1", "end",
        f"let t_limit = t_write + {RELOCK_LIMIT:.4e}",
        "delete all", f"stop when v(lock) > {half:.4f}", "stop when time > $&t_limit", "resume",
        "let t_lock_b = time[length(time) - 1]",
        f"if v(lock)[length(time) - 1] < {half:.4f}",
        "  echo \"Error: the lock flag did not rise after the point write\"", "  quit 1", "end",
        f"let t_end = t_lock_b + {tail:.4e}",
        f"if t_end < t_write + {SETTLE_RECORD:.4e}", f"  let t_end = t_write + {SETTLE_RECORD:.4e}", "end",
        "delete all", "stop when time > $&t_end", "resume",
        "print t_lock_a t_write t_lock_b t_end",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"wrdata wave.txt {saves}", "rusage all"]
    return lines


def logic_run(folder, deck, tag, vdd, codes, saves, extra, max_step):
    """Run (b) with the logic co-simulated: reset, the stored codes written during the power-up
    wait, the logic's own preset at point 0 up to its lock flag, then the write to point 4 and
    the relock."""
    first = 5e-9
    port, wr_en, _ = write_port(first, codes, vdd)
    stop = 12e-6
    stimulus = "\n".join([
        reference_source(vdd, stop, first),
        f"Vrst rst_src 0 PWL(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + CONTROL_EDGE:.4e} {vdd:.4f})",
        wr_en,
        logic_models(vdd),
        *extra,
        f".option {SOLVER}",
        f".tran {max_step} {stop:.6e}",
        ".control", *relock_control(vdd, saves, stop), ".endc", ""])
    run = folder / tag
    run.mkdir(parents=True, exist_ok=True)
    (run / "writes.txt").write_text(port)
    log, seconds = ngspice(folder, deck, tag, stimulus)
    found = {name: value(log, name) for name in ("t_lock_a", "t_write", "t_lock_b", "t_end")}
    if None in found.values():
        raise BenchError(f"{tag} did not report its lock and write times")
    last = last_time(run / "wave.txt")
    if last < found["t_end"] - 1e-9:
        raise BenchError(f"{tag}'s wave ends at {last:.6e} s, before the run's end at {found['t_end']:.6e} s")
    end = min(found["t_end"], last)
    return {"log": log, "seconds": seconds, "write": found["t_write"],
            "lock_a": found["t_lock_a"], "lock_b": found["t_lock_b"], "stop": end,
            "folder": run}


def settle_b(folder, vdd, cal, band16, fit):
    """Run (b)'s settling run: the same sequence with the ring and divider behavioural."""
    vpre = 0.5 * vdd / 1.8
    saves = "v(ref) v(fb) v(late) v(out_en) v(vctrl) v(vc1) v(vring) v(lock) v(pre) v(gear) v(div_rst) v(wr_en)"
    latencies = {divide: cal[divide]["latency"] for divide in cal}
    frequencies = {divide: cal[divide]["frequency"] for divide in cal}
    extra = [behaviour(vdd, fit, latencies, frequencies),
             f".ic v(vctrl)={vpre:.5f} v(vc1)={vpre:.5f} v(psi)={-latencies[8] * frequencies[8] / 8:.5f}"]
    found = logic_run(folder, "settle.sp", "settle_b", vdd, [(1, 0x80 | cal[8]["band"]), (5, 0x80 | band16)],
                      saves, extra, SETTLE_STEP)
    found["band"] = band16
    return found


# ---------------------------------------------------------------- two-run form

RING_FIT_HOLD = 30e-9
RING_FIT_SETTLE = 10e-9
RING_FIT_STEP = 0.04
SETTLE_STEP = "0.25n"
START_ERROR = 0.15e-9
FILTER_C1 = 120e-12
FILTER_C2 = 4e-12
CHECK_CYCLES = 10


def rising_edges(times, values, level):
    found = []
    for i in range(1, len(values)):
        if values[i - 1] < level <= values[i]:
            found.append(times[i - 1] + (level - values[i - 1]) / (values[i] - values[i - 1]) * (times[i] - times[i - 1]))
    return found


def ring_fit(folder, vdd):
    """The loaded ring's frequency and supply current at vring steps from the top of the
    regulator's range down to where it stops."""
    levels = []
    level = round(vdd - 0.15, 3)
    while level >= 0.3:
        levels.append(level)
        level = round(level - RING_FIT_STEP, 3)
    points, at = [(0.0, levels[0])], 0.0
    for k, level in enumerate(levels):
        if k:
            points += [(at, levels[k - 1]), (at + 0.1e-9, level)]
        at += RING_FIT_HOLD
    stop = at
    source = "Vring vring 0 PWL(" + " ".join(f"{t:.6e} {v:.4f}" for t, v in points) + ")"
    stimulus = "\n".join([source, f".tran 20p {stop:.6e} 0 25p", ".control", "run",
                          "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                          "wrdata ring.txt v(clk) i(Vring)", ".endc", ""])
    log, seconds = ngspice(folder, "ring_fit.sp", "ring_fit", stimulus)
    table = benchlib.read_table(folder / "ring_fit/ring.txt")
    times, clk, current = table["time"], table["v(clk)"], table["i(Vring)"]
    edges = rising_edges(times, clk, vdd / 2)
    freq, supply = [], []
    for k, level in enumerate(levels):
        start, end = k * RING_FIT_HOLD + RING_FIT_SETTLE, (k + 1) * RING_FIT_HOLD
        inside = [t for t in edges if start <= t <= end]
        freq.append((len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 4 else 0.0)
        charge, span = 0.0, 0.0
        for i in range(1, len(times)):
            if times[i - 1] >= start and times[i] <= end:
                step = times[i] - times[i - 1]
                charge += 0.5 * (current[i] + current[i - 1]) * step
                span += step
        supply.append(-charge / span)
    pairs = sorted(zip(levels, freq, supply))
    if sum(1 for _, f, _ in pairs if f > 0) < 5:
        raise BenchError("the ring ran at fewer than 5 supply steps in its fit")
    # above the first stopped step the curve is the ring's own; below it, stopped
    return {"vring": [p[0] for p in pairs], "freq": [p[1] for p in pairs], "current": [p[2] for p in pairs],
            "seconds": seconds}


def table_function(name, xs, ys, scale=1.0):
    pairs = ", ".join(f"{x:.4f}, {y * scale:.6e}" for x, y in zip(xs, ys))
    return f".func {name}(v) = pwl(v, {pairs})"


def behaviour(vdd, fit, latencies, frequencies):
    """The fitted ring and divider as ngspice functions. The divider's phase restarts at
    -latency x f / N, so that its first fb edge comes the measured latency after the release."""
    half = vdd / 2
    ratio = (f"2*max(u(a - {half:.4f}) + 2*u(b - {half:.4f}) + 4*u(c - {half:.4f}) + 8*u(d - {half:.4f}), 1)")
    first = {divide: latencies[divide] * frequencies[divide] / divide for divide in latencies}
    choice = f"{first[max(first)]:.6f}"
    for divide in sorted(first, reverse=True)[1:]:
        choice = f"(ratio(a, b, c, d) < {divide + 1} ? {first[divide]:.6f} : {choice})"
    return "\n".join([
        table_function("ring_freq", fit["vring"], fit["freq"]),
        table_function("ring_current", fit["vring"], fit["current"]),
        f".func ratio(a, b, c, d) = {ratio}",
        f".func first_phase(a, b, c, d) = -{choice}"])


def locked_run(folder, vdd, cal16):
    """Run (t) after one closed-loop trial of its first CHECK_CYCLES fb periods. The trials before
    it read the ring over 20 to 40 ns, where the step's jitter of ngspice and the loop's closing
    leave it up to 0.05 % off what the first ten periods of run (t) read (tt), so the control
    voltage is corrected once more by the ring's slope from what those ten periods read."""
    trial = run_t(folder, vdd, cal16, tag="lock_trial", cycles=CHECK_CYCLES + 1)
    offset = start_offset(trial, vdd, 16, cal16)
    corrected = {**cal16, "vctrl": cal16["vctrl"] - offset * 16 / REF_PERIOD / cal16["slope"],
                 "trial_offset": offset, "trial_vctrl": cal16["vctrl"]}
    return corrected, run_t(folder, vdd, corrected)


def run_t(folder, vdd, cal16, tag="run_t", cycles=None):
    """Transistors alone at N = 16, started in lock with the calibrated code and voltage and fb
    late by START_ERROR: the ring's frequency over the first ten fb periods, the ring cycles in each
    of them and the pump's charge over them against their phase error, power over 1 us, spur and
    duty over its last 0.5 us and the phase over its last 25 cycles. With cycles, only that many
    fb periods (the lock trial)."""
    release = RELEASE
    schedule = [(0.0, preset(cal16["band"], 16)), (release, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    fb = cal16["fb"]
    first = aligned_first_edge(fb, cal16["receiver"], START_ERROR)
    # The run is locked from its start, so the locked window begins just after the first fb edge
    # and holds the first ten cycles too. The stop is rounded as the deck gets it, so that the
    # window ends on the wave's last point.
    length = LOCKED_WINDOW / REF_PERIOD if cycles is None else cycles
    stop = float(f"{fb + (length + 0.6) * REF_PERIOD:.6e}")
    saves = "v(ref) v(fb) v(late) v(out_en) v(clk_out) v(xdut.clk) v(xdut.vctrl) v(xdut.vc1) v(xdut.vring)"
    window = (stop - LOCKED_WINDOW, stop) if cycles is None else None
    stimulus = loop_stimulus(vdd, cal16, stop, schedule, first, window=window, saves=saves)
    log, seconds = ngspice(folder, "loop.sp", tag, stimulus)
    return {"log": log, "seconds": seconds, "release": release, "fb": fb,
            "stop": stop, "window": window, "band": cal16["band"], "folder": folder / tag}


def frequency_offset(edges, start, end, target):
    """The mean frequency of the rising edges between start and end, as a fraction off target."""
    inside = [t for t in edges if start <= t <= end]
    if len(inside) < 6:
        raise BenchError(f"only {len(inside)} ring edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0]) / target - 1


def referred_offset(ring, times, control_wave, start, end, target, control, slope):
    """The ring's mean frequency between start and end as a fraction off target, referred to the
    calibrated control voltage: the frequency that the loop's own correction added over the window
    (slope x the mean control voltage's change) is taken off first."""
    inside = [t for t in ring if start <= t <= end]
    if len(inside) < 6:
        raise BenchError(f"only {len(inside)} ring edges between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
    if not slope > 0:
        raise BenchError("no slope to refer the ring's frequency to the calibrated control voltage")
    first, last = inside[0], inside[-1]
    area = 0.0
    for k in range(1, len(times)):
        a, b = max(times[k - 1], first), min(times[k], last)
        if b > a:
            span = times[k] - times[k - 1]
            va = control_wave[k - 1] + (control_wave[k] - control_wave[k - 1]) * (a - times[k - 1]) / span
            vb = control_wave[k - 1] + (control_wave[k] - control_wave[k - 1]) * (b - times[k - 1]) / span
            area += (va + vb) / 2 * (b - a)
    if not times or times[0] > first or times[-1] < last:
        raise BenchError("the control voltage does not cover the ring's window")
    mean = area / (last - first)
    frequency = (len(inside) - 1) / (last - first)
    return (frequency - slope * (mean - control)) / target - 1


def start_offset(run, vdd, divide, cal):
    """run t's ring over its first CHECK_CYCLES fb periods against N x 50 MHz, referred to the
    calibrated control voltage. Over ten periods the ngspice step's jitter of each ring edge
    (about 0.3 % of a cycle) reads a few thousandths of a per cent, where the short window of the
    loop's closing read up to 0.03 %."""
    table = benchlib.read_table(run["folder"] / "wave.txt")
    times = table["time"]
    fb = [t for t in rising_edges(times, table["v(fb)"], vdd / 2) if t > run["release"]]
    if len(fb) < CHECK_CYCLES + 1:
        raise BenchError(f"run t gave only {len(fb)} fb edges after the release")
    ring = rising_edges(times, table["v(xdut.clk)"], vdd / 2)
    return referred_offset(ring, times, table["v(xdut.vctrl)"], fb[0], fb[CHECK_CYCLES], divide / REF_PERIOD,
                           cal["vctrl"], cal["slope"])


def first_cycles(run, vdd, divide):
    """Ring cycles in each of the first CHECK_CYCLES fb periods after the release, and the pump's
    charge in each of those ref cycles against its phase error: the slope of that line is the pump
    current, positive when each cycle's correction has the right sign, with its correlation."""
    table = benchlib.read_table(run["folder"] / "wave.txt")
    times = table["time"]
    fb = [t for t in rising_edges(times, table["v(fb)"], vdd / 2) if t > run["release"]]
    ring = rising_edges(times, table["v(xdut.clk)"], vdd / 2)
    if len(fb) < CHECK_CYCLES + 1:
        raise BenchError(f"run t gave only {len(fb)} fb edges after the release")
    counts = [sum(1 for t in ring if a <= t < b) for a, b in zip(fb[:CHECK_CYCLES], fb[1:CHECK_CYCLES + 1])]

    # filter charge, from the drawn C1 and C2, half a ref period either side of each sample
    def charge(at):
        i = min(range(len(times)), key=lambda k: abs(times[k] - at))
        return FILTER_C1 * table["v(xdut.vc1)"][i] + FILTER_C2 * table["v(xdut.vctrl)"][i]
    with open(run["folder"] / "phase.csv") as handle:
        handle.readline()
        samples = [tuple(map(float, line.split(","))) for line in handle if line.strip()]
    samples = [(t, e * 1e-12) for t, e in samples if t >= fb[0] - REF_PERIOD / 2][:CHECK_CYCLES]
    if len(samples) < CHECK_CYCLES:
        raise BenchError(f"run t paired only {len(samples)} of its first {CHECK_CYCLES} fb edges")
    errors = [e for _, e in samples]
    charges = [charge(t + REF_PERIOD / 2) - charge(t - REF_PERIOD / 2) for t, _ in samples]
    mean_e, mean_q = sum(errors) / len(errors), sum(charges) / len(charges)
    see = sum((e - mean_e) ** 2 for e in errors)
    sqq = sum((q - mean_q) ** 2 for q in charges)
    seq = sum((e - mean_e) * (q - mean_q) for e, q in zip(errors, charges))
    if see == 0 or sqq == 0:
        raise BenchError("run t's first cycles show no phase error or no pump charge to compare")
    return counts, seq / see, seq / math.sqrt(see * sqq)


def first_error(run, vdd):
    """The phase error at the first fb edge after the divider's release in a relock (the first
    after a gap of five ref periods), paired with its nearest ref edge."""
    table = benchlib.read_table(run["folder"] / "wave.txt")
    times = table["time"]
    fb = rising_edges(times, table["v(fb)"], vdd / 2)
    ref = rising_edges(times, table["v(ref)"], vdd / 2)
    for previous, edge in zip(fb, fb[1:]):
        if edge > run["write"] and edge - previous >= 5 * REF_PERIOD:
            nearest = min(ref, key=lambda t: abs(t - edge))
            return edge - nearest
    raise BenchError("no fb edge after the divider's release in run b")


# ---------------------------------------------------------------- model

def model_binary():
    return Path(os.environ.get("POMREL_MODEL", ROOT / "build/model/pomrel_model"))


def model_blocks(folder, vdd, corner):
    """The model's block figures, by the model bench's own decks: measured in this run, or read
    from the model bench's run at this corner where it measured them from the same inputs."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_bench
    place = folder / "model"
    model_bench.prepare(place, corner)
    temperature = int(round(float(os.environ.get("SIGNOFF_TEMP", model_bench.CORNERS.get(corner, (vdd, 27))[1]))))
    try:
        blocks, _, _, source = model_bench.measure_shared(place, vdd, temperature)
        if source != str(place.resolve()):
            print(f"# blocks: the block runs of {source}, made from the same inputs")
    finally:
        runner = model_bench.RUNNERS.get(place.resolve())
        if runner is not None:
            with SPENT_LOCK:
                SPENT.extend((f"blocks_{name}", cpu) for name, cpu in runner.cpu)
    blocks["corner"] = corner
    path = place / "blocks.json"
    path.write_text(json.dumps(blocks, indent=1))
    return path


def model_run(blocks, *arguments):
    started = time.time()
    done = subprocess.run([str(model_binary()), "--blocks", str(blocks), *map(str, arguments)],
                          capture_output=True, text=True)
    seconds = time.time() - started
    if done.returncode != 0:
        raise BenchError(f"the model failed: {(done.stderr.strip() or done.stdout.strip())[-1000:]}")
    found = {key: float(number) for key, number in re.findall(r"(?m)^(\w+) = (\S+)", done.stdout)}
    return found, seconds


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
    for needed, remedy in ((model_binary(), "make model"), (ROOT / "scripts/model_bench.py", "the model bench")):
        if not needed.exists():
            raise BenchError(f"{needed} is missing ({remedy}): the calibration and model_match need it")
    prepare(folder, arguments.corner)
    # run (a), the settling run and run (t) side by side: with two workers run (t) follows the
    # settling run, and the two took 28.1 CPU minutes at tt against run (a)'s 24.8 (bench of 7f5ae23)
    workers = int(os.environ.get("POMREL_LOOP_WORKERS", "3"))

    # block runs (two ngspice processes) beside the ring fit
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        fit_job = pool.submit(ring_fit, folder, vdd)
        blocks = model_blocks(folder, vdd, arguments.corner)
        fit = fit_job.result()

    # calibration from the block curves, refined on the loaded ring
    estimates = {divide: model_run(blocks, "calibrate", "--ratio", divide)[0] for divide in {8, STEP_RATIO, 16}}
    for divide, estimate in estimates.items():
        for name in ("band", "kept_band", "vctrl_v", "slope_hz_per_v"):
            if name not in estimate:
                raise BenchError(f"the model's calibration at N = {divide} printed no {name}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {divide: pool.submit(calibrate, folder, vdd, divide, estimates[divide], divide in (STEP_RATIO, 16))
                for divide in sorted(estimates)}
        kept16 = pool.submit(kept_band, folder, vdd, 16, int(estimates[16]["band"]))
        cal = {divide: job.result() for divide, job in jobs.items()}
        cal[16]["kept"] = kept16.result()
    for divide, found in cal.items():
        trials = ", ".join(f"{f / 1e6:.3f} MHz at {v:.5f} V" for v, f in found["trials"])
        print(f"# N = {divide}: band {found['band']} (the search may keep {found['kept']}), vctrl from the block "
              f"curves {found['estimate']:.4f} V, ring in the loop's deck {trials}, divider latency "
              f"{found['latency'] * 1e9:.3f} ns")
    band16 = min(cal[16]["kept"] + 1, 31)

    # run (a) beside the two-run form of run (b), run (a) first because it is the longest; with two
    # workers run (t) follows the settling run
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        first = pool.submit(run_a, folder, vdd, cal[STEP_RATIO])
        second = pool.submit(settle_b, folder, vdd, {8: cal[8], 16: cal[16]}, band16, fit)
        third = pool.submit(locked_run, folder, vdd, cal[16])
        b = second.result()
        cal[16], t = third.result()
        a = first.result()

    # run (a): phase step on the whole transistor loop
    wave_a = folder / "run_a/wave.txt"
    lock_a = tool("locktime", "--wave", wave_a, "--ref", "v(ref)", "--fb", "v(fb)", "--vth", vdd / 2,
                  "--from", a["release"], "--series", folder / "run_a/phase.csv")
    pulses_a = tool("pulses", "--wave", wave_a, "--node", "v(clk_out)", "--vdd", vdd, "--from", a["release"])

    # run (b): settling run with the logic
    opened = gate_opening(b, vdd)
    wave_b = b["folder"] / "wave.txt"
    lock_b = tool("locktime", "--wave", wave_b, "--ref", "v(ref)", "--fb", "v(fb)", "--vth", vdd / 2,
                  "--from", b["write"], "--series", b["folder"] / "phase.csv")

    # run (t): transistors alone from lock
    wave_t = t["folder"] / "wave.txt"
    lock_t = tool("locktime", "--wave", wave_t, "--ref", "v(ref)", "--fb", "v(fb)", "--vth", vdd / 2,
                  "--from", t["release"], "--series", t["folder"] / "phase.csv")
    offset = start_offset(t, vdd, 16, cal[16])
    if abs(offset) > FREQUENCY_TOLERANCE:
        raise BenchError(f"run t's ring ran {offset * 100:+.4f} % off 800 MHz over its first {CHECK_CYCLES} fb periods, "
                         f"against {FREQUENCY_TOLERANCE * 100:.2f} %: it was not started in lock")
    counts, pump, correlation = first_cycles(t, vdd, 16)
    if any(count != 16 for count in counts):
        raise BenchError(f"run t counted {counts} ring cycles in its first fb periods, not 16 each")
    if pump <= 0 or correlation < 0.8:
        raise BenchError(f"run t's pump charge follows its phase error with a slope of {pump * 1e6:.2f} uA "
                         f"(correlation {correlation:.2f}): no correction of the right sign")
    pulses_t = tool("pulses", "--wave", wave_t, "--node", "v(clk_out)", "--vdd", vdd, "--from", t["release"],
                    "--duty-from", t["window"][1] - SPUR_WINDOW)
    spur = tool("spur", "--wave", wave_t, "--node", "v(clk_out)", "--vth", vdd / 2, "--fref", 1 / REF_PERIOD,
                "--from", t["window"][1] - SPUR_WINDOW, "--to", t["window"][1])
    supply = value(t["log"], "supply_a")
    if supply is None:
        raise BenchError("the supply current over run t's locked window was not measured")

    print(f"# run a: whole transistor loop, N = {STEP_RATIO}, band {cal[STEP_RATIO]['band']}, "
          "reference 1 ns late at the first fb edge")
    print(f"# run b: settling run (behavioural ring and divider, logic co-simulated), N = 8 to 16, "
          f"stored code {band16} against the calibrated {cal[16]['band']}")
    print(f"# run b: lock at point 0 {b['lock_a'] * 1e6:.3f} us into the run, point 4 written at "
          f"{b['write'] * 1e6:.3f} us, out_en rose {(opened - b['write']) * 1e6:.3f} us after the write")
    print(f"# lock trial: ring {cal[16]['trial_offset'] * 100:+.4f} % off 800 MHz over its first {CHECK_CYCLES} fb "
          f"periods at {cal[16]['trial_vctrl']:.5f} V, run t at {cal[16]['vctrl']:.5f} V")
    print(f"# run t: ring {offset * 100:+.4f} % off 800 MHz over its first {CHECK_CYCLES} fb periods, "
          "referred to the calibrated control voltage")
    print(f"# run t: transistors alone, N = 16, band {t['band']}, ring cycles in its first {CHECK_CYCLES} fb periods "
          f"{counts}; pump charge against phase error over them {pump * 1e6:.2f} uA (correlation {correlation:.3f})")
    print(f"lock_error_ps = {lock_a['lock_error_ps']:.2f}")
    print(f"lock_error_ps = {lock_b['lock_error_ps']:.2f}")
    print(f"lock_error_ps = {lock_t['lock_error_ps']:.2f}")
    print(f"lock_flag_us = {(b['lock_b'] - b['write']) * 1e6:.3f}")
    print(f"relock_us = {lock_b['settle_us']:.3f}")
    print(f"pulse_min_ps = {pulses_a['pulse_min_ps']:.1f}")
    print(f"pulse_min_ps = {pulses_t['pulse_min_ps']:.1f}")
    print(f"swing_min_pct = {pulses_a['swing_min_pct']:.1f}")
    print(f"swing_min_pct = {pulses_t['swing_min_pct']:.1f}")
    print(f"power_mw = {-supply * vdd * 1e3:.3f}")
    print(f"spur_dbc = {spur['spur_dbc']:.2f}")
    print(f"static_phase_ps = {lock_t['static_phase_ps']:.2f}")
    print(f"duty_min_pct = {pulses_t['duty_min_pct']:.2f}")
    print(f"duty_max_pct = {pulses_t['duty_max_pct']:.2f}")
    print(f"peak_error_a_ps = {lock_a['peak_error_ps']:.1f}")
    print(f"settle_a_us = {lock_a['settle_us']:.3f}")

    # the model against run (a) and run (b)
    step, step_seconds = model_run(blocks, "step", "--ratio", STEP_RATIO, "--length", f"{a['stop'] - a['release']:.6e}")
    error = first_error(b, vdd)
    relock, _ = model_run(blocks, "relock", "--from", 0, "--to", 4, "--code", band16,
                          "--first-error", f"{error * 1e12:.1f}")
    for name in ("peak_error_ps", "settle_us"):
        if name not in step:
            raise BenchError(f"the model's step printed no {name}")
    if "relock_us" not in relock:
        raise BenchError("the model's relock printed no relock_us")
    peak = abs(step["peak_error_ps"] - lock_a["peak_error_ps"]) / lock_a["peak_error_ps"]
    settle = abs(step["settle_us"] - lock_a["settle_us"]) / lock_a["settle_us"]
    print(f"# model step: peak {step['peak_error_ps']:.1f} ps, settles in {step['settle_us']:.3f} us; "
          f"relock from a first error of {error * 1e12:.0f} ps: {relock['relock_us']:.3f} us")
    print(f"model_error_pct = {100 * max(peak, settle):.2f}")
    print(f"relock_match_pct = {100 * abs(relock['relock_us'] - lock_b['settle_us']) / lock_b['settle_us']:.2f}")
    print(f"model_speed_ratio = {a['seconds'] / step_seconds:.0f}")

    # run cost, in CPU minutes
    def minutes(*prefixes):
        return sum(cpu for name, cpu in SPENT if name.startswith(prefixes)) / 60

    for label, prefixes in (("model's block runs", ("blocks_",)), ("ring fit", ("ring_fit",)),
                            ("calibration and alignment", ("cal", "align", "lock_trial")), ("run a", ("run_a",)),
                            ("settling run", ("settle_b",)), ("run t", ("run_t",))):
        print(f"# CPU minutes, {label}: {minutes(*prefixes):.2f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# core-minutes of the bench: {total / 60:.2f} (ngspice {minutes('') :.2f}, "
          f"wall {(time.time() - STARTED) / 60:.2f} minutes)")
    for tag, run in (("a", a), ("b", b), ("t", t)):
        points = steps(run["log"])
        if points:
            print(f"# run {tag}: {points / run['seconds']:.0f} time points a second")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
