#!/usr/bin/env python3
"""Closed-loop runs of Pomrel at one corner, in the specification's two-run form, and their figures.

The whole transistor loop runs about 11 times slower a simulated ns than a deck whose ring and
divider follow their benches, so a whole-transistor settle would take well over 30 minutes a
corner. The bench makes its own block runs (the model bench's decks) and the ring's fit, sets the
control voltages from them with one or two short trials on transistors, and then runs:

- settle_b, the settling run: every analog block in transistors but the ring and the divider,
  the logic co-simulated from reset through point 0's lock to the write of point 4, started one
  band plus the search's resolution off, and on to its relock. The fitted ring drives a clock
  with real edges into the output buffer and its load from just before the write until 115 ns
  after the lock flag, so the gate's pulses through the change are in the record.
- step_s, on the same deck with the logic's lines held as a preset leaves them: the 1 ns
  reference step at N = 12, started from lock, which the model repeats from the run's own
  measured start frequency.
- run_t, ten reference cycles of the whole transistor loop at N = 16, started in lock with fb
  0.15 ns late: ring cycles in every fb period, the pump's correction, power, spur and duty.

With --transistors it makes the whole-transistor runs instead (make loop-transistors): the same
step on transistors for 2 us, and 1 us locked at 800 MHz. The comment lines ahead of the figures
name the run that makes each one, and those at the end each part's CPU minutes.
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
STEP_LENGTH = 2.0e-6
LOCKED_LENGTH = 1e-6             # the whole-transistor locked run
SPUR_WINDOW = 0.5e-6             # its spur and duty over the last 0.5 us, clear of the start error
SETTLE_WINDOW = 25               # reference cycles that locktime reads the locked figures over
FREQUENCY_TOLERANCE = 7.5e-4     # run t's ring against N x 50 MHz over its first ten fb periods
LONG_TOLERANCE = 3e-4            # the whole-transistor locked run's, over the same ten periods
MAX_STEP = "50p"                 # 25 points an 800 MHz cycle; at 20 ps the ring alone runs 0.5 % faster
SOLVER = "method=trap klu"       # for the loop's decks: KLU is a fifth faster there (it would break .noise)
STARTED = time.time()
CORNERS = {"tt": 1.80, "ss_hot": 1.71, "ff_cold": 1.89, "ss_cold": 1.71, "ff_hot": 1.89,
           "tt_cold": 1.80, "tt_hot": 1.80, "ss_xcold": 1.71, "ff_xhot": 1.71}


# ---------------------------------------------------------------- run folder

def prepare(folder, corner):
    decks = "".join(path.read_text() for path in sorted((ROOT / "benches/loop").glob("*.sp")))
    benchlib.prepare(folder, corner, LEVELS, set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", decks)))


SPENT = []                       # (run name, CPU seconds) of every ngspice run of the bench
SPENT_LOCK = threading.Lock()


def ngspice(folder, deck, name, stimulus, logic=None):
    """Run benches/loop/DECK in FOLDER/NAME with the given stimulus; return the log and seconds.
    The settling deck's logic.spice is the co-simulated logic, or the text given (held lines)."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    path = run / "logic.spice"
    if path.is_symlink() or path.exists():
        path.unlink()
    if logic is None:
        path.symlink_to(ROOT / "benches/loop/logic.spice")
    else:
        path.write_text(logic)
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


def held_logic(schedule, vdd):
    """The settling deck's logic.spice for a run whose logic lines are held by sources."""
    return "\n".join(["* the logic's lines held by sources, reset released",
                      control_sources(schedule, vdd, CONTROL_NAMES),
                      f"Vrst rst_src 0 {vdd:.4f}", ""])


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


RELEASE = 65e-9                  # the divider's release and the loop's closing in the runs from lock
TRIAL_REF = RELEASE + 35e-9      # the trials' first reference edge, after the first fb edge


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


def calibrate(folder, vdd, divide, estimate, trials, tolerance):
    """The search's band and the control voltage for N x 50 MHz, from the block curves' estimate and
    up to TRIALS short trials of the whole transistor loop, open, past the divider's release. We
    refine there because 1 mV of control is 2 to 3 MHz at 800 MHz, finer than the block curves.
    Where the last trial is still off by more than half the tolerance, the control voltage is
    corrected once more without a trial, and the start check of the run that uses it decides.
    The trial's first fb edge, which the run's reference is aligned to, is then scaled by the
    frequency change."""
    target = divide / REF_PERIOD
    band, slope = int(estimate["band"]), estimate["slope_hz_per_v"]
    control, done = estimate["vctrl_v"], []
    for k in range(trials):
        found = loop_trial(folder, f"align{divide}_{k + 1}", vdd, band, control, divide)
        done.append((control, found["frequency"]))
        if abs(found["frequency"] / target - 1) <= tolerance / 2 or k == trials - 1:
            break
        control = next_control(done, target, slope)
    if len(done) >= 2 and abs(done[-1][0] - done[-2][0]) >= 0.2e-3:
        slope = (done[-1][1] - done[-2][1]) / (done[-1][0] - done[-2][0])
    fb = found["fb"]
    if abs(found["frequency"] / target - 1) > tolerance / 2 and trials > 1:
        control = next_control(done, target, slope)
        fb = RELEASE + (fb - RELEASE) * found["frequency"] / target
    return {"band": band, "kept": int(estimate["kept_band"]), "vctrl": control, "trials": done,
            "estimate": estimate["vctrl_v"], "latency": found["fb"] - RELEASE, "slope": slope,
            "frequency": found["frequency"], "fb": fb, "receiver": found["receiver"]}


LOCK_TRIAL_CYCLES = 4


def calibrate_locked(folder, vdd, estimate):
    """The control voltage for run t from two short trials at N = 16: the loop open to its first
    fb edge at the block curves' estimate, then four reference cycles closed from lock at the
    voltage that trial gives. The open trial's frequency reads up to 0.1 % off what the first fb
    periods of a closed run read (ss_hot, ff_cold), more than run t may start off, so the closed
    trial's offset, referred to its control voltage, sets the last correction by the slope."""
    divide, target = 16, 16 / REF_PERIOD
    open_trial = calibrate(folder, vdd, divide, estimate, 1, FREQUENCY_TOLERANCE)
    control = next_control(open_trial["trials"], target, open_trial["slope"])
    scaled = RELEASE + (open_trial["fb"] - RELEASE) * open_trial["frequency"] / target
    closed = {**open_trial, "vctrl": control, "fb": scaled}
    trial = run_t(folder, vdd, closed, LOCK_TRIAL_CYCLES, "lock_trial")
    offset, fb = start_offset(trial, vdd, divide, closed, LOCK_TRIAL_CYCLES)
    final = control - offset * target / closed["slope"]
    return {**closed, "vctrl": final, "fb": RELEASE + (fb - RELEASE) * (1 + offset),
            "trials": open_trial["trials"] + [(control, target * (1 + offset))]}


def loop_trial(folder, tag, vdd, band, control, divide):
    """The ring's frequency in the loop's deck from the loop's closing to the first fb edge, the
    first cycle of a run started in lock, and that edge and the receiver's delay. The reference
    stays low until after that edge, in this run and in the main one, because its breakpoints
    change ngspice's time steps and so the ring's phase by up to half a nanosecond. The closing
    itself slows the ring by 0.02 to 0.04 % (tt, ff_cold), so the frequency is not read before it."""
    schedule = [(0.0, preset(band, divide)), (RELEASE, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    stop = RELEASE + 40e-9        # the reference's edge at release + 35 ns reaches the pin about 0.4 ns later
    stimulus = loop_stimulus(vdd, {"vctrl": control}, stop, schedule, TRIAL_REF,
                             saves="v(ref) v(fb) v(refsrc) v(xdut.clk)")
    ngspice(folder, "loop.sp", tag, stimulus)
    table = benchlib.read_table(folder / tag / "wave.txt")
    times = table["time"]
    ring = rising_edges(times, table["v(xdut.clk)"], vdd / 2)
    fb, source, pin = first_edges(table, vdd, tag)
    frequency = divide / REF_PERIOD * (1 + frequency_offset(ring, RELEASE, fb, divide / REF_PERIOD))
    return {"frequency": frequency, "fb": fb, "receiver": pin - source}


def first_edges(table, vdd, tag):
    """A trial's first fb edge after the release, and the reference's first edge at its source and pin."""
    times = table["time"]
    fb = [edge for edge in rising_edges(times, table["v(fb)"], vdd / 2) if edge > RELEASE]
    source = rising_edges(times, table["v(refsrc)"], vdd / 2)
    pin = rising_edges(times, table["v(ref)"], vdd / 2)
    if not fb or not source or not pin:
        raise BenchError(f"{tag}: no fb edge or no reference edge within 40 ns of the divider's release")
    if fb[0] > TRIAL_REF:
        raise BenchError(f"{tag}: the first fb edge came {(fb[0] - RELEASE) * 1e9:.1f} ns after the release")
    return fb[0], source[0], pin[0]


def kept_band(folder, vdd, divide, band):
    """The band the search keeps: the one above when that runs within one count (1/32) of the
    target at vpre, because the search counts fb edges over 32 ref cycles."""
    if band >= 31:
        return band
    vpre = 0.5 * vdd / 1.8
    above = ring_trial(folder, f"cal{divide}_band{band + 1}", vdd, band + 1, vpre)
    return band + 1 if above <= divide / REF_PERIOD * (1 + 1 / 32) else band


# ---------------------------------------------------------------- whole transistor runs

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
    """The whole-transistor step: N = 12 from a preset lock, the reference 1 ns late against the
    first fb edge."""
    schedule = [(0.0, preset(cal["band"], STEP_RATIO)), (RELEASE, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    first = aligned_first_edge(cal["fb"], cal["receiver"], -step)
    stop = RELEASE + STEP_LENGTH
    saves = "v(ref) v(fb) v(late) v(out_en) v(clk_out) v(xdut.clk) v(xdut.vctrl) v(xdut.vc1) v(xdut.vring)"
    stimulus = loop_stimulus(vdd, cal, stop, schedule, first, saves=saves)
    log, seconds = ngspice(folder, "loop.sp", "run_a", stimulus)
    return {"log": log, "seconds": seconds, "release": RELEASE, "stop": stop, "folder": folder / "run_a"}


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
        raise BenchError("out_en never rose after the write: the lock count never reached 32 in the settling run")
    if len(times) > 1:
        raise BenchError(f"out_en rose {len(times)} times after the write: lock was lost in the settling run")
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
CLOCK_LEAD = 5e-9                # the settling run's clock starts this long before the write
CLOCK_TAIL = 115e-9              # and runs this long past the lock flag, at which out_en rises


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
    """ngspice commands for the settling run: run to the lock flag at point 0, start the ring's
    clock just before writing point 4 a little later, run to the lock flag again and CLOCK_TAIL past it, stop
    the clock, and run on to SETTLE_RECORD after the write if that is later. The lock flag rises
    about 1.38 us after the write, and the slowest relock seen here (0.917 us at ss_hot) plus the
    25 cycles that locktime reads ends 1.42 us after it, so a record cut at the flag would leave
    that corner about 20 ns to spare."""
    half = vdd / 2
    tail = LOCK_FLAG_TAIL * REF_PERIOD
    lines = [
        f"save {saves}",
        f"stop when v(lock) > {half:.4f}", "run",
        "let t_lock_a = time[length(time) - 1]",
        f"if t_lock_a > {stop - 1e-9:.4e}", "  echo \"Error: the lock flag never rose at point 0\"", "  quit 1", "end",
        f"let t_write = t_lock_a + {POINT_WRITE_AFTER_LOCK:.4e}",
        f"let t_clock_on = t_write - {CLOCK_LEAD:.4e}",
        "delete all", "stop when time > $&t_clock_on", "resume",
        "alter vclk_run dc = 1",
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
        f"let t_clock_off = t_lock_b + {CLOCK_TAIL:.4e}",
        "delete all", "stop when time > $&t_clock_off", "resume",
        "alter vclk_run dc = 0",
        f"let t_end = t_lock_b + {tail:.4e}",
        f"if t_end < t_write + {SETTLE_RECORD:.4e}", f"  let t_end = t_write + {SETTLE_RECORD:.4e}", "end",
        "if t_end < t_clock_off + 20e-9", "  let t_end = t_clock_off + 20e-9", "end",
        "delete all", "stop when time > $&t_end", "resume",
        "print t_lock_a t_clock_on t_write t_lock_b t_clock_off t_end",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"wrdata wave.txt {saves}", "rusage all"]
    return lines


def logic_run(folder, deck, tag, vdd, codes, saves, extra, max_step):
    """The settling run with the logic co-simulated: reset, the stored codes written during the
    power-up wait, the logic's own preset at point 0 up to its lock flag, then the write to point
    4 and the relock."""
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
    names = ("t_lock_a", "t_write", "t_lock_b", "t_clock_off", "t_end")
    found = {name: value(log, name) for name in names}
    if None in found.values():
        raise BenchError(f"{tag} did not report its lock, write and clock times")
    last = last_time(run / "wave.txt")
    if last < found["t_end"] - 1e-9:
        raise BenchError(f"{tag}'s wave ends at {last:.6e} s, before the run's end at {found['t_end']:.6e} s")
    return {"log": log, "seconds": seconds, "write": found["t_write"], "lock_a": found["t_lock_a"],
            "lock_b": found["t_lock_b"], "clock_off": found["t_clock_off"], "stop": min(found["t_end"], last),
            "folder": run}


def settle_b(folder, vdd, cal, band16, fit):
    """The settling run: the DVFS change from point 0 to point 4 with the logic co-simulated and
    the stored code of point 4 one band plus the search's resolution off."""
    vpre = 0.5 * vdd / 1.8
    saves = ("v(ref) v(fb) v(late) v(out_en) v(vctrl) v(vc1) v(vring) v(lock) v(pre) v(gear) v(div_rst) "
             "v(wr_en) v(clk) v(clk_out)")
    extra = [behaviour(vdd, fit, cal),
             f".ic v(vctrl)={vpre:.5f} v(vc1)={vpre:.5f} v(psi)={-cal[8]['latency'] * cal[8]['frequency'] / 8:.5f}"]
    found = logic_run(folder, "settle.sp", "settle_b", vdd, [(1, 0x80 | cal[8]["band"]), (5, 0x80 | band16)],
                      saves, extra, SETTLE_STEP)
    found["band"] = band16
    return found


# ---------------------------------------------------------------- the step on the settling deck

def deck_trial(folder, tag, vdd, cal, control, behaviour_text):
    """The settling deck at a held preset and control voltage, released at RELEASE with the
    reference held low: the fitted ring's frequency before the release, the first fb edge and the
    receiver's delay."""
    schedule = [(0.0, preset(cal["band"], STEP_RATIO)), (RELEASE, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    stop = RELEASE + 40e-9
    stimulus = "\n".join([
        reference_source(vdd, stop, TRIAL_REF),
        behaviour_text,
        f".ic v(vctrl)={control:.6f} v(vc1)={control:.6f} v(psi)={behaviour_phase(cal):.6f}",
        f".option {SOLVER}",
        f".tran {STEP_MAX_STEP} {stop:.6e}",
        ".control", "save v(ref) v(fb) v(refsrc) v(fring)", "run",
        f"meas tran f_ghz avg v(fring) from={RELEASE - 30e-9:.6e} to={RELEASE:.6e}",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        "wrdata wave.txt v(ref) v(fb) v(refsrc) v(fring)", ".endc", ""])
    log, _ = ngspice(folder, "settle.sp", tag, stimulus, logic=held_logic(schedule, vdd))
    frequency = value(log, "f_ghz")
    if frequency is None or not frequency > 0:
        raise BenchError(f"{tag}: the fitted ring's frequency was not measured")
    fb, source, pin = first_edges(benchlib.read_table(folder / tag / "wave.txt"), vdd, tag)
    return {"frequency": frequency * 1e9, "fb": fb, "receiver": pin - source}


def behaviour_phase(cal):
    return -cal["latency"] * cal["frequency"] / STEP_RATIO


def step_s(folder, vdd, cal, fit, step=1e-9):
    """The 1 ns reference step at N = 12 on the settling deck from lock. Two trials set the control
    voltage for 600 MHz on the deck's own fitted ring and give its first fb edge; the step's start
    frequency is read between the release and that edge, before the pump has acted."""
    text = behaviour(vdd, fit, {STEP_RATIO: cal})
    target = STEP_RATIO / REF_PERIOD
    trials, control = [], cal["vctrl"]
    for k in range(2):
        found = deck_trial(folder, f"step_trial_{k + 1}", vdd, cal, control, text)
        trials.append((control, found["frequency"]))
        if k == 0:
            control = next_control(trials, target, cal["slope"])
    schedule = [(0.0, preset(cal["band"], STEP_RATIO)), (RELEASE, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    first = aligned_first_edge(found["fb"], found["receiver"], -step)
    stop = RELEASE + STEP_LENGTH
    saves = "v(ref) v(fb) v(late) v(vctrl) v(vc1) v(vring) v(fring)"
    stimulus = "\n".join([
        reference_source(vdd, stop, first),
        text,
        f".ic v(vctrl)={control:.6f} v(vc1)={control:.6f} v(psi)={behaviour_phase(cal):.6f}",
        f".option {SOLVER}",
        f".tran {STEP_MAX_STEP} {stop:.6e}",
        ".control", f"save {saves}", "run",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
        f"wrdata wave.txt {saves}", "rusage all", ".endc", ""])
    log, seconds = ngspice(folder, "settle.sp", "step_s", stimulus, logic=held_logic(schedule, vdd))
    table = benchlib.read_table(folder / "step_s/wave.txt")
    fb = [edge for edge in rising_edges(table["time"], table["v(fb)"], vdd / 2) if edge > RELEASE]
    if not fb:
        raise BenchError("step_s gave no fb edge after the release")
    start = mean_between(table["time"], table["v(fring)"], RELEASE, fb[0]) * 1e9
    return {"log": log, "seconds": seconds, "release": RELEASE, "stop": stop, "folder": folder / "step_s",
            "trials": trials, "vctrl": control, "start_offset": start / target - 1, "first_fb": fb[0]}


def mean_between(times, values, start, end):
    """The time average of a piecewise-linear wave between start and end."""
    if not end > start or not times or times[0] > start or times[-1] < end:
        raise BenchError(f"no wave to average between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    area = 0.0
    for k in range(1, len(times)):
        a, b = max(times[k - 1], start), min(times[k], end)
        if b > a:
            span = times[k] - times[k - 1]
            va = values[k - 1] + (values[k] - values[k - 1]) * (a - times[k - 1]) / span
            vb = values[k - 1] + (values[k] - values[k - 1]) * (b - times[k - 1]) / span
            area += (va + vb) / 2 * (b - a)
    return area / (end - start)


# ---------------------------------------------------------------- two-run form

RING_FIT_HOLD = 30e-9
RING_FIT_SETTLE = 10e-9
RING_FIT_STEP = 0.04
SETTLE_STEP = "0.25n"
# The step's record at 0.25 ns steps carried one-cycle phase spikes of up to 120 ps at ff_cold, and
# 0.1 ns up to 40 ps, from where the fitted divider's fast fb edge fell between time points; at
# 50 ps its lock error over the last 25 cycles was 10.9 ps, at 2.4 times the CPU of 0.25 ns.
STEP_MAX_STEP = "50p"
START_ERROR = 0.15e-9
FILTER_C1 = 120e-12
FILTER_C2 = 4e-12
CHECK_CYCLES = 10
SIGN_DEADBAND = 20e-12           # cycles this close to the zero-charge error are not judged
FIT_CORRELATION = 0.8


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


def behaviour(vdd, fit, cal):
    """The fitted ring and divider as ngspice functions. The divider's phase restarts at
    -latency x f / N, so that its first fb edge comes the measured latency after the release."""
    half = vdd / 2
    ratio = (f"2*max(u(a - {half:.4f}) + 2*u(b - {half:.4f}) + 4*u(c - {half:.4f}) + 8*u(d - {half:.4f}), 1)")
    first = {divide: found["latency"] * found["frequency"] / divide for divide, found in cal.items()}
    choice = f"{first[max(first)]:.6f}"
    for divide in sorted(first, reverse=True)[1:]:
        choice = f"(ratio(a, b, c, d) < {divide + 1} ? {first[divide]:.6f} : {choice})"
    return "\n".join([
        table_function("ring_freq", fit["vring"], fit["freq"]),
        table_function("ring_current", fit["vring"], fit["current"]),
        f".func ratio(a, b, c, d) = {ratio}",
        f".func first_phase(a, b, c, d) = -{choice}"])


def run_t(folder, vdd, cal16, cycles=CHECK_CYCLES, tag="run_t"):
    """Transistors alone at N = 16, started in lock with the calibrated code and voltage and fb
    late by START_ERROR, for CYCLES reference cycles after the first fb edge. Power is read over
    those cycles."""
    schedule = [(0.0, preset(cal16["band"], 16)), (RELEASE, {"div_rst": 0, "pfd_rst": 0, "cp_en": 1})]
    fb = cal16["fb"]
    first = aligned_first_edge(fb, cal16["receiver"], START_ERROR)
    # the stop is rounded as the deck gets it, so that the window ends on the wave's last point
    stop = float(f"{fb + (cycles + 0.6) * REF_PERIOD:.6e}")
    saves = "v(ref) v(fb) v(late) v(out_en) v(clk_out) v(xdut.clk) v(xdut.vctrl) v(xdut.vc1) v(xdut.vring)"
    window = (fb, stop)
    stimulus = loop_stimulus(vdd, cal16, stop, schedule, first, window=window, saves=saves)
    log, seconds = ngspice(folder, "loop.sp", tag, stimulus)
    return {"log": log, "seconds": seconds, "release": RELEASE, "fb": fb,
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
    if not times or times[0] > first or times[-1] < last:
        raise BenchError("the control voltage does not cover the ring's window")
    mean = mean_between(times, control_wave, first, last)
    frequency = (len(inside) - 1) / (last - first)
    return (frequency - slope * (mean - control)) / target - 1


def start_offset(run, vdd, divide, cal, cycles=CHECK_CYCLES):
    """A run from lock: its ring over its first fb periods against N x 50 MHz, referred to the
    calibrated control voltage, and its first fb edge."""
    table = benchlib.read_table(run["folder"] / "wave.txt")
    times = table["time"]
    fb = [t for t in rising_edges(times, table["v(fb)"], vdd / 2) if t > run["release"]]
    if len(fb) < cycles + 1:
        raise BenchError(f"{run['folder'].name} gave only {len(fb)} fb edges after the release")
    ring = rising_edges(times, table["v(xdut.clk)"], vdd / 2)
    return referred_offset(ring, times, table["v(xdut.vctrl)"], fb[0], fb[cycles], divide / REF_PERIOD,
                           cal["vctrl"], cal["slope"]), fb[0]


def cycle_errors(counts, errors, charges, ratio):
    """loop.cycle_errors: fb periods that hold other than RATIO ring cycles, plus cycles whose pump
    charge has the wrong sign against the phase error less the zero-charge error e0. e0 and the
    slope come from the cycles' own straight-line fit of charge against error; a fit whose slope
    is not positive or whose correlation is below FIT_CORRELATION counts every cycle, and cycles
    within SIGN_DEADBAND of e0 are not judged. Returns the count, the slope, the correlation, e0
    and how many cycles were judged."""
    if not counts or len(errors) != len(charges) or len(errors) < 3:
        raise BenchError("too few cycles to judge the pump's correction")
    if any(not math.isfinite(x) for x in [*errors, *charges]):
        raise BenchError("a cycle's phase error or charge is not a number")
    wrong_count = sum(1 for count in counts if count != ratio)
    mean_e, mean_q = sum(errors) / len(errors), sum(charges) / len(charges)
    see = sum((e - mean_e) ** 2 for e in errors)
    sqq = sum((q - mean_q) ** 2 for q in charges)
    seq = sum((e - mean_e) * (q - mean_q) for e, q in zip(errors, charges))
    if see == 0 or sqq == 0:
        return wrong_count + len(errors), 0.0, 0.0, float("nan"), 0
    slope, correlation = seq / see, seq / math.sqrt(see * sqq)
    if slope <= 0 or correlation < FIT_CORRELATION:
        return wrong_count + len(errors), slope, correlation, float("nan"), 0
    zero = mean_e - mean_q / slope
    judged = [(e - zero, q) for e, q in zip(errors, charges) if abs(e - zero) >= SIGN_DEADBAND]
    wrong_sign = sum(1 for e, q in judged if (e > 0) != (q > 0))
    return wrong_count + wrong_sign, slope, correlation, zero, len(judged)


def first_cycles(run, vdd, divide, cycles=CHECK_CYCLES):
    """Ring cycles in each of the first fb periods after the release, and the pump's charge in each
    of those ref cycles with its phase error (fb minus ref at the detector)."""
    table = benchlib.read_table(run["folder"] / "wave.txt")
    times = table["time"]
    fb = [t for t in rising_edges(times, table["v(fb)"], vdd / 2) if t > run["release"]]
    ring = rising_edges(times, table["v(xdut.clk)"], vdd / 2)
    if len(fb) < cycles + 1:
        raise BenchError(f"run t gave only {len(fb)} fb edges after the release, not {cycles + 1}")
    counts = [sum(1 for t in ring if a <= t < b) for a, b in zip(fb[:cycles], fb[1:cycles + 1])]

    # filter charge, from the drawn C1 and C2, half a ref period either side of each sample
    def charge(at):
        i = min(range(len(times)), key=lambda k: abs(times[k] - at))
        return FILTER_C1 * table["v(xdut.vc1)"][i] + FILTER_C2 * table["v(xdut.vctrl)"][i]
    with open(run["folder"] / "phase.csv") as handle:
        handle.readline()
        samples = [tuple(map(float, line.split(","))) for line in handle if line.strip()]
    samples = [(t, e * 1e-12) for t, e in samples if t >= fb[0] - REF_PERIOD / 2][:cycles]
    if len(samples) < cycles:
        raise BenchError(f"run t paired only {len(samples)} of its first {cycles} fb edges")
    if samples[-1][0] + REF_PERIOD / 2 > times[-1]:
        raise BenchError("run t ends before its last cycle's charge is complete")
    errors = [e for _, e in samples]
    charges = [charge(t + REF_PERIOD / 2) - charge(t - REF_PERIOD / 2) for t, _ in samples]
    return counts, errors, charges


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
    raise BenchError("no fb edge after the divider's release in the settling run")


# ---------------------------------------------------------------- model

def model_binary():
    return Path(os.environ.get("POMREL_MODEL", ROOT / "build/model/pomrel_model"))


def model_blocks(folder, vdd, corner):
    """The model's block figures, by the model bench's own decks, measured in this run's folder."""
    sys.path.insert(0, str(ROOT / "scripts"))
    import model_bench
    place = folder / "model"
    model_bench.prepare(place, corner)
    temperature = int(round(float(os.environ.get("SIGNOFF_TEMP", model_bench.CORNERS.get(corner, (vdd, 27))[1]))))
    try:
        blocks = model_bench.measure(place, vdd, temperature)[0]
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


def model_step(folder, blocks, step, wave_label):
    """The model's 1 ns step from the run's own start frequency against the run's, both read
    about the run's final phase: the larger relative error of peak and settling time."""
    series = folder / f"model_{wave_label}.csv"
    found, seconds = model_run(blocks, "step", "--ratio", STEP_RATIO, "--length", f"{step['stop'] - step['release']:.6e}",
                               "--start-offset", f"{step['start_offset']:.6e}", "--series", series)
    run = tool("locktime", "--wave", step["folder"] / "wave.txt", "--ref", "v(ref)", "--fb", "v(fb)",
               "--vth", step["vth"], "--from", step["release"], "--series", step["folder"] / "phase.csv")
    model = tool("locktime", "--samples", series, "--from", step["release"], "--final", run["static_phase_ps"])
    peak = abs(model["peak_error_ps"] - run["peak_error_ps"]) / run["peak_error_ps"]
    settle = abs(model["settle_us"] - run["settle_us"]) / run["settle_us"]
    return {"run": run, "model": model, "error": max(peak, settle), "seconds": seconds}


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
    points = re.search(r"(?m)Transient timepoints\s*=\s*(\d+)", log)
    return int(points[1]) if points else None


def blocks_and_estimates(folder, vdd, corner):
    """The block runs (two ngspice processes) beside the ring fit, and the model's estimates."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        fit_job = pool.submit(ring_fit, folder, vdd)
        blocks = model_blocks(folder, vdd, corner)
        fit = fit_job.result()
    estimates = {divide: model_run(blocks, "calibrate", "--ratio", divide)[0] for divide in (8, STEP_RATIO, 16)}
    for divide, estimate in estimates.items():
        for name in ("band", "kept_band", "vctrl_v", "slope_hz_per_v"):
            if name not in estimate:
                raise BenchError(f"the model's calibration at N = {divide} printed no {name}")
    return blocks, fit, estimates


def print_calibration(cal):
    for divide, found in sorted(cal.items()):
        trials = ", ".join(f"{f / 1e6:.3f} MHz at {v:.5f} V" for v, f in found["trials"]) or "no trial"
        print(f"# N = {divide}: band {found['band']} (the search may keep {found['kept']}), vctrl from the block "
              f"curves {found['estimate']:.4f} V, ring in the loop's deck: {trials}, run at {found['vctrl']:.5f} V, "
              f"divider latency {found['latency'] * 1e9:.3f} ns")


def print_cost(parts, runs):
    def minutes(*prefixes):
        return sum(cpu for name, cpu in SPENT if name.startswith(prefixes)) / 60

    for label, prefixes in parts:
        print(f"# CPU minutes, {label}: {minutes(*prefixes):.2f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# core-minutes of the bench: {total / 60:.2f} (ngspice {minutes(''):.2f}, "
          f"wall {(time.time() - STARTED) / 60:.2f} minutes)")
    for tag, run in runs:
        points = steps(run["log"])
        if points:
            print(f"# {tag}: {points / run['seconds']:.0f} time points a second")


def locked_figures(vdd, t, cal16, tolerance, spur_from, label):
    """Ring cycles, correction, pulses, spur, duty and power of a whole-transistor run from lock."""
    wave = t["folder"] / "wave.txt"
    lock = tool("locktime", "--wave", wave, "--ref", "v(ref)", "--fb", "v(fb)", "--vth", vdd / 2,
                "--from", t["release"], "--window", CHECK_CYCLES - 1, "--band", 1000, "--drift", 1000,
                "--series", t["folder"] / "phase.csv")
    offset = start_offset(t, vdd, 16, cal16)[0]
    counts, errors, charges = first_cycles(t, vdd, 16)
    count, slope, correlation, zero, judged = cycle_errors(counts, errors, charges, 16)
    pulses = tool("pulses", "--wave", wave, "--node", "v(clk_out)", "--vdd", vdd, "--from", t["release"],
                  "--duty-from", spur_from)
    spur = tool("spur", "--wave", wave, "--node", "v(clk_out)", "--vth", vdd / 2, "--fref", 1 / REF_PERIOD,
                "--from", spur_from, "--to", t["window"][1])
    supply = value(t["log"], "supply_a")
    if supply is None:
        raise BenchError(f"the supply current over {label}'s window was not measured")
    print(f"# {label}: ring {offset * 100:+.4f} % off 800 MHz over its first {CHECK_CYCLES} fb periods, referred to "
          f"the calibrated control voltage (at most {tolerance * 100:.3f} %)")
    print(f"# {label}: ring cycles in its first {CHECK_CYCLES} fb periods {counts}; pump charge against phase error "
          f"{slope * 1e6:.2f} uA (correlation {correlation:.3f}), zero-charge error {zero * 1e12:.1f} ps, "
          f"{judged} cycles judged; errors {[round(e * 1e12, 1) for e in errors]} ps, "
          f"charges {[round(q * 1e15, 2) for q in charges]} fC")
    if abs(offset) > tolerance:
        raise BenchError(f"{label}'s ring ran {offset * 100:+.4f} % off 800 MHz over its first {CHECK_CYCLES} fb "
                         f"periods, against {tolerance * 100:.3f} %: it was not started in lock")
    return {"lock": lock, "count": count, "pulses": pulses, "spur": spur, "power": -supply * vdd}


# ---------------------------------------------------------------- main

def two_run_form(folder, vdd, corner, workers):
    blocks, fit, estimates = blocks_and_estimates(folder, vdd, corner)

    # Two short trials on transistors for N = 16 (run t's start), and the ring alone for the
    # band the search may keep. N = 8 and 12 run on the settling deck alone, so they take the block
    # curves' estimate and the divider's latency at N = 16 (19.9, 20.3 and 20.0 ns at N = 8, 12
    # and 16 at tt). Point 0's lock is not judged, and the step aligns its reference to the deck's
    # own first fb edge.
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        job = pool.submit(calibrate_locked, folder, vdd, estimates[16])
        kept16 = pool.submit(kept_band, folder, vdd, 16, int(estimates[16]["band"]))
        cal = {16: job.result()}
        cal[16]["kept"] = kept16.result()
    for divide in (8, STEP_RATIO):
        estimate = estimates[divide]
        cal[divide] = {"band": int(estimate["band"]), "kept": int(estimate["kept_band"]), "vctrl": estimate["vctrl_v"],
                       "trials": [], "estimate": estimate["vctrl_v"], "latency": cal[16]["latency"],
                       "slope": estimate["slope_hz_per_v"], "frequency": divide / REF_PERIOD, "fb": None,
                       "receiver": cal[16]["receiver"]}
    print_calibration(cal)
    band16 = min(cal[16]["kept"] + 1, 31)

    # the settling run beside the step and then the ten cycles
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        settle = pool.submit(settle_b, folder, vdd, {8: cal[8], 16: cal[16]}, band16, fit)
        second = pool.submit(lambda: (step_s(folder, vdd, cal[STEP_RATIO], fit), run_t(folder, vdd, cal[16])))
        b = settle.result()
        step, t = second.result()

    # settling run
    opened = gate_opening(b, vdd)
    if opened > b["clock_off"] - 100e-9:
        raise BenchError(f"out_en rose {(opened - b['write']) * 1e9:.0f} ns after the write, less than 100 ns before "
                         f"the clock stopped at {(b['clock_off'] - b['write']) * 1e9:.0f} ns")
    wave_b = b["folder"] / "wave.txt"
    lock_b = tool("locktime", "--wave", wave_b, "--ref", "v(ref)", "--fb", "v(fb)", "--vth", vdd / 2,
                  "--from", b["write"], "--series", b["folder"] / "phase.csv")
    pulses_b = tool("pulses", "--wave", wave_b, "--node", "v(clk_out)", "--vdd", vdd, "--from", b["write"],
                    "--to", b["clock_off"] - 2e-9)

    # step on the settling deck, and the model's from its start
    step["vth"] = vdd / 2
    matched = model_step(folder, blocks, step, "step_s")
    error = first_error(b, vdd)
    relock, _ = model_run(blocks, "relock", "--from", 0, "--to", 4, "--code", band16,
                          "--first-error", f"{error * 1e12:.1f}")
    if "relock_us" not in relock:
        raise BenchError("the model's relock printed no relock_us")

    # ten cycles on transistors
    locked = locked_figures(vdd, t, cal[16], FREQUENCY_TOLERANCE, t["fb"], "run t")

    print(f"# settling run: behavioural ring and divider, logic co-simulated, N = 8 to 16, stored code {band16} "
          f"against the calibrated {cal[16]['band']}; lock at point 0 {b['lock_a'] * 1e6:.3f} us into the run, "
          f"point 4 written at {b['write'] * 1e6:.3f} us, out_en rose {(opened - b['write']) * 1e6:.3f} us after "
          f"the write, the clock ran from {-CLOCK_LEAD * 1e9:.0f} to "
          f"{(b['clock_off'] - b['write']) * 1e9:.0f} ns about the write")
    trials = ", ".join(f"{f / 1e6:.3f} MHz at {v:.5f} V" for v, f in step["trials"])
    print(f"# step_s: settling deck, N = {STEP_RATIO}, band {cal[STEP_RATIO]['band']}, trials {trials}; start "
          f"{step['start_offset'] * 100:+.4f} % off 600 MHz between the release and the first fb edge; "
          f"peak {matched['run']['peak_error_ps']:.1f} ps, settles in {matched['run']['settle_us']:.3f} us about "
          f"{matched['run']['static_phase_ps']:.1f} ps")
    print(f"# model step from that start: peak {matched['model']['peak_error_ps']:.1f} ps, settles in "
          f"{matched['model']['settle_us']:.3f} us about the same phase; model relock from a first error of "
          f"{error * 1e12:.0f} ps: {relock['relock_us']:.3f} us")
    print(f"# run t: whole transistor loop, N = 16, band {t['band']}, {CHECK_CYCLES} reference cycles from lock")
    print("# lock_error_ps: the settling run's relock, then its step")
    print(f"lock_error_ps = {lock_b['lock_error_ps']:.2f}")
    print(f"lock_error_ps = {matched['run']['lock_error_ps']:.2f}")
    print("# settling run")
    print(f"lock_flag_us = {(b['lock_b'] - b['write']) * 1e6:.3f}")
    print(f"relock_us = {lock_b['settle_us']:.3f}")
    print(f"static_phase_ps = {lock_b['static_phase_ps']:.2f}")
    print(f"relock_match_pct = {100 * abs(relock['relock_us'] - lock_b['settle_us']) / lock_b['settle_us']:.2f}")
    print("# pulse_min_ps, swing_min_pct: the settling run through the change, then run t")
    print(f"pulse_min_ps = {pulses_b['pulse_min_ps']:.1f}")
    print(f"pulse_min_ps = {locked['pulses']['pulse_min_ps']:.1f}")
    print(f"swing_min_pct = {pulses_b['swing_min_pct']:.1f}")
    print(f"swing_min_pct = {locked['pulses']['swing_min_pct']:.1f}")
    print("# step_s against the model")
    print(f"model_error_pct = {100 * matched['error']:.2f}")
    print("# run t")
    print(f"cycle_errors = {locked['count']}")
    print(f"power_mw = {locked['power'] * 1e3:.3f}")
    print(f"spur_dbc = {locked['spur']['spur_dbc']:.2f}")
    print(f"duty_min_pct = {locked['pulses']['duty_min_pct']:.2f}")
    print(f"duty_max_pct = {locked['pulses']['duty_max_pct']:.2f}")
    print_cost((("block runs", ("blocks_",)), ("ring fit", ("ring_fit",)),
                ("calibration", ("cal", "align", "lock_trial")), ("settling run", ("settle_b",)),
                ("step on the settling deck", ("step_",)), ("run t", ("run_t",))),
               (("settling run", b), ("step_s", step), ("run t", t)))


def whole_transistor(folder, vdd, corner, workers):
    """The whole-transistor runs of the make target: the step for 2 us and 1 us locked at 800 MHz."""
    blocks, fit, estimates = blocks_and_estimates(folder, vdd, corner)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        step_job = pool.submit(calibrate, folder, vdd, STEP_RATIO, estimates[STEP_RATIO], 3, LONG_TOLERANCE)
        locked_job = pool.submit(calibrate_locked, folder, vdd, estimates[16])
        cal = {STEP_RATIO: step_job.result(), 16: locked_job.result()}
    for divide in cal:
        cal[divide]["kept"] = cal[divide]["band"]
    print_calibration(cal)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        first = pool.submit(run_a, folder, vdd, cal[STEP_RATIO])
        second = pool.submit(run_t, folder, vdd, cal[16], int(round(LOCKED_LENGTH / REF_PERIOD)), "run_l")
        a, t = first.result(), second.result()

    # the step against the model from the run's own start
    table = benchlib.read_table(a["folder"] / "wave.txt")
    fb = [edge for edge in rising_edges(table["time"], table["v(fb)"], vdd / 2) if edge > RELEASE]
    ring = rising_edges(table["time"], table["v(xdut.clk)"], vdd / 2)
    if not fb:
        raise BenchError("run a gave no fb edge after the release")
    a["start_offset"] = frequency_offset(ring, RELEASE, fb[0], STEP_RATIO / REF_PERIOD)
    a["vth"] = vdd / 2
    matched = model_step(folder, blocks, a, "run_a")
    pulses_a = tool("pulses", "--wave", a["folder"] / "wave.txt", "--node", "v(clk_out)", "--vdd", vdd,
                    "--from", RELEASE)
    locked = locked_figures(vdd, t, cal[16], LONG_TOLERANCE, t["window"][1] - SPUR_WINDOW, "run l")
    lock_l = tool("locktime", "--wave", t["folder"] / "wave.txt", "--ref", "v(ref)", "--fb", "v(fb)",
                  "--vth", vdd / 2, "--from", t["release"])

    print(f"# run a: whole transistor loop, N = {STEP_RATIO}, band {cal[STEP_RATIO]['band']}, reference 1 ns late "
          f"at the first fb edge, start {a['start_offset'] * 100:+.4f} % off 600 MHz; peak "
          f"{matched['run']['peak_error_ps']:.1f} ps, settles in {matched['run']['settle_us']:.3f} us about "
          f"{matched['run']['static_phase_ps']:.1f} ps")
    print(f"# model step from that start: peak {matched['model']['peak_error_ps']:.1f} ps, settles in "
          f"{matched['model']['settle_us']:.3f} us")
    print(f"# run l: whole transistor loop, N = 16, band {t['band']}, {LOCKED_LENGTH * 1e6:.1f} us from lock")
    print(f"lock_error_ps = {matched['run']['lock_error_ps']:.2f}")
    print(f"lock_error_ps = {lock_l['lock_error_ps']:.2f}")
    print(f"model_error_pct = {100 * matched['error']:.2f}")
    print(f"pulse_min_ps = {pulses_a['pulse_min_ps']:.1f}")
    print(f"pulse_min_ps = {locked['pulses']['pulse_min_ps']:.1f}")
    print(f"swing_min_pct = {pulses_a['swing_min_pct']:.1f}")
    print(f"swing_min_pct = {locked['pulses']['swing_min_pct']:.1f}")
    print(f"cycle_errors = {locked['count']}")
    print(f"power_mw = {locked['power'] * 1e3:.3f}")
    print(f"spur_dbc = {locked['spur']['spur_dbc']:.2f}")
    print(f"static_phase_ps = {lock_l['static_phase_ps']:.2f}")
    print(f"duty_min_pct = {locked['pulses']['duty_min_pct']:.2f}")
    print(f"duty_max_pct = {locked['pulses']['duty_max_pct']:.2f}")
    print_cost((("block runs", ("blocks_",)), ("ring fit", ("ring_fit",)), ("calibration", ("align", "lock_trial")),
                ("run a", ("run_a",)), ("run l", ("run_l",))), (("run a", a), ("run l", t)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--transistors", action="store_true",
                        default=os.environ.get("POMREL_LOOP_RUNS") == "transistors",
                        help="the whole-transistor runs instead (also POMREL_LOOP_RUNS=transistors)")
    arguments = parser.parse_args()
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS.get(arguments.corner, 1.8)))
    folder = Path(arguments.out or ROOT / "build/loop" / arguments.corner).resolve()
    for needed, remedy in ((model_binary(), "make model"), (ROOT / "scripts/model_bench.py", "the model bench")):
        if not needed.exists():
            raise BenchError(f"{needed} is missing ({remedy}): the calibration and model_match need it")
    prepare(folder, arguments.corner)
    # two workers: the bench's own core and one slot beside it (benchlib.core)
    workers = 2
    if arguments.transistors:
        whole_transistor(folder, vdd, arguments.corner, workers)
    else:
        two_run_form(folder, vdd, arguments.corner, workers)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
