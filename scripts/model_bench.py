#!/usr/bin/env python3
"""Block measurements for the event-driven loop model at one corner, then the model's figures."""

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from benchlib import ROOT, BenchError, Runner, number, numbers, read_table
import benchlib

LEVELS = ["vreg", "vco", "divider"]
KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4",
             "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_4"]
CORNERS = {"tt": (1.80, 27), "ss_hot": (1.71, 105), "ff_cold": (1.89, -40)}
TEMPERATURE_ENDS = (-40, 105)
BANDS = 32
REF_PERIOD = 20e-9

# regulator walk: each band is held this long, and vctrl steps up by STEP_V partway through.
# The holds are not shortened: 26 ns with the step at 8 ns moved the fitted gains of the
# running bands by up to 18 % and bw_min by 5 % at tt, because a band change settles slowly.
REG_VCTRL = 0.5
REG_STEP_V = 0.01
REG_HOLD = 30e-9
REG_STEP_AT = 12e-9
REG_GRID = 20e-12
SLEW_HOLD = 150e-9

# ring ramp: from the top of the regulator's range down to RAMP_KNEE slowly, then fast to RAMP_END
RAMP_TOP_BELOW_VDD = 0.2
RAMP_KNEE = 0.75
RAMP_END = 0.45
RAMP_SLOW = 160e-9
RAMP_FAST = 60e-9

RING_GRID = 0.005
RING_FIT = 0.012

PUMP_RATIOS = (8, 10, 12, 14, 16)

RUNNERS = {}


# ---------------------------------------------------------------- run folders

def prepare(folder, corner):
    """Header, cells, levels and kit cells in the run folder, from signoff's files where given."""
    benchlib.prepare(folder, corner, LEVELS, KIT_CELLS)


def ngspice(folder, deck, name, stimulus):
    """Run benches/model/DECK in its own folder with the given stimulus; return the log and seconds."""
    runner = RUNNERS.setdefault(Path(folder).resolve(), Runner(folder))
    return runner.run(ROOT / "benches/model" / deck, name, stimulus)


def crossings(times, values, level, rising):
    found = []
    for i in range(1, len(values)):
        a, b = values[i - 1], values[i]
        if (rising and a < level <= b) or (not rising and a >= level > b):
            found.append(times[i - 1] + (level - a) / (b - a) * (times[i] - times[i - 1]))
    return found


def interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def moving_mean(values, width):
    """Centred running mean over width samples (at least 1)."""
    width = max(1, width)
    half = width // 2
    prefix = [0.0]
    for value in values:
        prefix.append(prefix[-1] + value)
    count = len(values)
    out = []
    for i in range(count):
        low = max(0, i - half)
        high = min(count, low + width)
        low = max(0, high - width)
        out.append((prefix[high] - prefix[low]) / (high - low))
    return out


# ---------------------------------------------------------------- stimulus and figures per deck

def control_text(lines):
    """A .control section; every transient reports its time points."""
    body = []
    for line in lines:
        body.append(line)
        if line.startswith("tran "):
            body.append("rusage all")
    return "\n".join([".control", *body, ".endc", ""])


def band_lines(band):
    segment = band >> 2
    lines = {f"s{i}": int(segment > i) for i in range(7)}
    lines["b0"], lines["b1"] = band & 1, (band >> 1) & 1
    return lines


def regulator_stimulus(vdd, bands, slew):
    """Band lines and vctrl for a walk over bands; with slew, a last step from the highest band to
    the lowest, held SLEW_HOLD, for the one-sided fall."""
    changes = [(k * REG_HOLD, band) for k, band in enumerate(bands)]
    stop = len(bands) * REG_HOLD
    if slew:
        changes.append((stop, 0))
        stop += SLEW_HOLD
    sources = []
    for name in [f"s{i}" for i in range(7)] + ["b0", "b1"]:
        points = [(0.0, band_lines(changes[0][1])[name])]
        for at, band in changes[1:]:
            level = band_lines(band)[name]
            if level != points[-1][1]:
                points += [(at, points[-1][1]), (at + 100e-12, level)]
        text = " ".join(f"{t:.6e} {v * vdd:.4g}" for t, v in points)
        sources.append(f"V{name} {name}_drive 0 pwl({text})\nR{name} {name}_drive {name} 200")
    points = [(0.0, REG_VCTRL)]
    for k in range(len(bands)):
        start = k * REG_HOLD
        points += [(start + REG_STEP_AT, REG_VCTRL), (start + REG_STEP_AT + 100e-12, REG_VCTRL + REG_STEP_V),
                   (start + REG_HOLD, REG_VCTRL + REG_STEP_V), (start + REG_HOLD + 100e-12, REG_VCTRL)]
    sources.append("Vctrl vctrl 0 pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")")
    run = control_text([f"tran {REG_GRID:.3e} {stop:.6e} 0 25p", "linearize v(vring) v(vctrl) v(xosc.r1)",
                        "set wr_singlescale", "set wr_vecnames", "wrdata regulator.txt v(vring) v(vctrl) v(xosc.r1)"])
    return "\n".join(sources) + "\n" + run, stop


def second_order_response(inputs, step, omega, zeta):
    """Unit-gain second-order response to a sampled input, RK4 with the input linear in each step."""
    y, w = inputs[0], 0.0
    out = [y]
    square, damping = omega * omega, 2 * zeta * omega
    for i in range(1, len(inputs)):
        u0, u1 = inputs[i - 1], inputs[i]
        um = 0.5 * (u0 + u1)

        def slope(yy, ww, uu):
            return ww, square * (uu - yy) - damping * ww
        k1 = slope(y, w, u0)
        k2 = slope(y + 0.5 * step * k1[0], w + 0.5 * step * k1[1], um)
        k3 = slope(y + 0.5 * step * k2[0], w + 0.5 * step * k2[1], um)
        k4 = slope(y + step * k3[0], w + step * k3[1], u1)
        y += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        w += step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        out.append(y)
    return out


def fit_second_order(times, inputs, outputs):
    """omega and zeta of y = y0 + g P(u) by least squares, P unit-gain second order; y0 and g are
    solved exactly for each trial. Returns omega, zeta, gain and the rms residual."""
    step = times[1] - times[0]
    u0 = inputs[0]
    shifted = [u - u0 for u in inputs]

    def residual(log_omega, log_zeta):
        omega, zeta = math.exp(log_omega), math.exp(log_zeta)
        # outside what the RK4 step resolves
        if omega * step > 0.5 or 2 * zeta * omega * step > 0.5 or zeta < 0.05:
            return 1e9, 0, 0
        model = second_order_response(shifted, step, omega, zeta)
        count = len(model)
        mean_m, mean_y = sum(model) / count, sum(outputs) / count
        covariance = sum((m - mean_m) * (y - mean_y) for m, y in zip(model, outputs))
        variance = sum((m - mean_m) ** 2 for m in model)
        gain = covariance / variance if variance > 0 else 0
        offset = mean_y - gain * mean_m
        error = sum((offset + gain * m - y) ** 2 for m, y in zip(model, outputs)) / count
        return error, gain, offset

    # Nelder-Mead on log omega and log zeta
    simplex = [(math.log(2 * math.pi * 60e6), math.log(0.7)), (math.log(2 * math.pi * 120e6), math.log(0.7)),
               (math.log(2 * math.pi * 60e6), math.log(1.4))]
    scores = [residual(*point)[0] for point in simplex]
    for _ in range(120):
        order = sorted(range(3), key=lambda i: scores[i])
        simplex = [simplex[i] for i in order]
        scores = [scores[i] for i in order]
        centre = [(simplex[0][j] + simplex[1][j]) / 2 for j in range(2)]
        reflected = tuple(centre[j] + (centre[j] - simplex[2][j]) for j in range(2))
        score = residual(*reflected)[0]
        if score < scores[0]:
            expanded = tuple(centre[j] + 2 * (centre[j] - simplex[2][j]) for j in range(2))
            grown = residual(*expanded)[0]
            simplex[2], scores[2] = (expanded, grown) if grown < score else (reflected, score)
        elif score < scores[1]:
            simplex[2], scores[2] = reflected, score
        else:
            contracted = tuple(centre[j] + 0.5 * (simplex[2][j] - centre[j]) for j in range(2))
            shrunk = residual(*contracted)[0]
            if shrunk < scores[2]:
                simplex[2], scores[2] = contracted, shrunk
            else:
                for i in (1, 2):
                    simplex[i] = tuple(simplex[0][j] + 0.5 * (simplex[i][j] - simplex[0][j]) for j in range(2))
                    scores[i] = residual(*simplex[i])[0]
        if max(scores) - min(scores) < 1e-6 * (min(scores) + 1e-30) and \
                max(abs(simplex[i][j] - simplex[0][j]) for i in (1, 2) for j in range(2)) < 1e-4:
            break
    best = min(range(3), key=lambda i: scores[i])
    error, gain, offset = residual(*simplex[best])
    return math.exp(simplex[best][0]), math.exp(simplex[best][1]), gain, math.sqrt(error)


def ring_period_samples(times, ring, level, start, stop):
    edges = [t for t in crossings(times, ring, level, True) if start <= t <= stop]
    if len(edges) < 3:
        return None
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def regulator_figures(path, bands, vdd, slew):
    """Per band: the level at REG_VCTRL, the static gain of the step and the fitted poles; with slew,
    the discharge rate of vring against vring after the step to the lowest band."""
    table = read_table(path)
    times, vring, vctrl, ring = table["time"], table["v(vring)"], table["v(vctrl)"], table["v(xosc.r1)"]
    step = times[1] - times[0]
    decimate = max(1, int(round(100e-12 / step)))
    found = []
    for k, band in enumerate(bands):
        start = k * REG_HOLD
        at = start + REG_STEP_AT
        i_start, i_at, i_end = (int(round(t / step)) for t in (start + 4e-9, at, start + REG_HOLD))
        level = sum(vring[i_start:i_at]) / max(1, i_at - i_start)
        period = ring_period_samples(times, ring, 0.5 * level, start + 4e-9, start + REG_HOLD)
        width = int(round((period or 1e-9) / step))
        low = max(0, i_at - int(round(4e-9 / step)) - width)
        smooth_y = moving_mean(vring[low:i_end], width)
        smooth_u = moving_mean(vctrl[low:i_end], width)
        skip = int(round(3e-9 / step)) + width
        ys = smooth_y[skip - width // 2:len(smooth_y) - width // 2:decimate]
        us = smooth_u[skip - width // 2:len(smooth_u) - width // 2:decimate]
        ts = [i * step * decimate for i in range(len(ys))]
        base = sum(smooth_y[skip - width // 2:skip + int(round(2e-9 / step)) - width // 2]) / int(round(2e-9 / step))
        tail = int(round(4e-9 / step))
        final = sum(smooth_y[-tail - width // 2:-(width // 2) or None]) / tail if width // 2 else sum(smooth_y[-tail:]) / tail
        omega, zeta, gain, rms = fit_second_order(ts, us, ys)
        found.append({"band": band, "vring": base, "step_gain": (final - base) / REG_STEP_V,
                      "fit_gain": gain, "omega": omega, "zeta": zeta, "fit_rms": rms,
                      "ring_period": period or 0.0})
    slew_table = None
    if slew:
        begin = len(bands) * REG_HOLD
        i0, i1 = int(round(begin / step)), int(round((begin + SLEW_HOLD) / step))
        width = int(round(2e-9 / step))
        smooth = moving_mean(vring[i0 - width:i1], width)[width:]
        final = sum(smooth[-int(round(20e-9 / step)):]) / int(round(20e-9 / step))
        spacing = int(round(1e-9 / step))
        points = []
        for i in range(2 * spacing, len(smooth) - 2 * spacing, spacing):
            rate = -(smooth[i + 2 * spacing] - smooth[i - 2 * spacing]) / (4 * spacing * step)
            if smooth[i] > final + 0.05 and rate > 0:
                points.append((smooth[i], rate))
        points.sort()
        merged = []
        for v, rate in points:
            if merged and v - merged[-1][0] < 2e-3:
                continue
            merged.append((v, rate))
        if len(merged) < 4:
            raise BenchError("the downward band step gave too few points for the regulator's slew")
        slew_table = {"vring": [v for v, _ in merged], "rate": [r for _, r in merged], "final": final}
    return found, slew_table


def ring_stimulus(vdd, temperatures):
    top = vdd - RAMP_TOP_BELOW_VDD
    stop = 8e-9 + RAMP_SLOW + RAMP_FAST
    lines = [f"Vring vring 0 pwl(0 {top:.4f} 8n {top:.4f} {8e-9 + RAMP_SLOW:.4e} {RAMP_KNEE} {stop:.4e} {RAMP_END})"]
    run = ["set wr_singlescale", "set wr_vecnames"]
    for temp in temperatures:
        run += [f"option temp={temp}", f"tran 20p {stop:.4e} 0 25p",
                f"wrdata ring_{temp}.txt v(vring) v(clk) v(clk_out)", "destroy all"]
    return "\n".join(lines) + "\n" + control_text(run)


def ring_figures(path, vdd):
    """Frequency and output high and low fractions against the ring supply, one point a cycle."""
    table = read_table(path)
    times, vring, clk, out = table["time"], table["v(vring)"], table["v(clk)"], table["v(clk_out)"]
    half = vdd / 2
    rises = crossings(times, clk, half, True)
    out_rises = crossings(times, out, half, True)
    out_falls = crossings(times, out, half, False)
    points = []
    for a, b in zip(rises, rises[1:]):
        if a < 10e-9:
            continue
        middle = 0.5 * (a + b)
        points.append((interpolate(times, vring, middle), 1 / (b - a), middle))
    if len(points) < 20:
        raise BenchError(f"{path}: the ring gave only {len(points)} cycles on the ramp")
    # high fraction at the output, from each output rise to its fall, over the period around it
    duty = []
    j = 0
    for a, b in zip(out_rises, out_rises[1:]):
        while j < len(out_falls) and out_falls[j] <= a:
            j += 1
        if j < len(out_falls) and out_falls[j] < b and a > 10e-9:
            duty.append((interpolate(times, vring, 0.5 * (a + b)), (out_falls[j] - a) / (b - a)))
    points.sort()
    duty.sort()
    grid, freq = resample([p[0] for p in points], [p[1] for p in points])
    duty_grid, duty_share = resample([d[0] for d in duty], [d[1] for d in duty])
    # the model reads a stopped ring below the lowest point
    return {"vring": grid, "freq": freq, "duty_vring": duty_grid, "duty": duty_share}


def resample(xs, ys, spacing=RING_GRID, reach=RING_FIT):
    """A straight-line fit around each point of an even grid, over the samples within reach, or
    the three nearest where the ramp left them sparse (a slow ring near the bottom)."""
    grid, values = [], []
    at = math.ceil(xs[0] / spacing) * spacing
    while at <= xs[-1]:
        near = [(x, y) for x, y in zip(xs, ys) if abs(x - at) <= reach]
        if len(near) < 3:
            near = sorted(zip(xs, ys), key=lambda point: abs(point[0] - at))[:3]
        if len(near) >= 3:
            mx = sum(x for x, _ in near) / len(near)
            my = sum(y for _, y in near) / len(near)
            sxx = sum((x - mx) ** 2 for x, _ in near)
            slope = sum((x - mx) * (y - my) for x, y in near) / sxx if sxx > 0 else 0
            grid.append(round(at, 6))
            values.append(my + slope * (at - mx))
        at += spacing
    if len(grid) < 5:
        raise BenchError("too few points on the ring's curve")
    return grid, values


def pump_stimulus():
    run = ["set wr_singlescale", "set wr_vecnames"]
    for ratio in PUMP_RATIOS:
        half = ratio // 2
        bits = [(half >> i) & 1 for i in range(4)]
        for gear in (0, 1):
            for side in ("up", "dn"):
                run += [f"alterparam pm{i}={bits[i]}" for i in range(4)]
                run += [f"alterparam pgear={gear}", f"alterparam pup={int(side == 'up')}",
                        f"alterparam pdn={int(side == 'dn')}", "reset", "dc Vout 0.2 0.8 0.1",
                        f"wrdata pump_{side}_{ratio}_{gear}.txt i(vout)", "destroy all"]
    return control_text(run)


def pump_figures(folder):
    pump = {"vctrl": None}
    for ratio in PUMP_RATIOS:
        for gear in (0, 1):
            for side in ("up", "dn"):
                table = read_table(folder / f"pump_{side}_{ratio}_{gear}.txt")
                sweep = table.get("v-sweep") or table.get("v(v-sweep)") or next(iter(table.values()))
                current = table["i(vout)"]
                # up sources into vctrl, so the source Vout sinks it; dn draws from Vout
                sign = 1 if side == "up" else -1
                pump["vctrl"] = sweep
                pump[f"{side}_{ratio}_{gear}"] = [sign * i for i in current]
    return pump


def filter_stimulus():
    run = ["set wr_singlescale", "set wr_vecnames"]
    for gear in (0, 1):
        run += [f"alterparam pgear={gear}", "reset", "ac dec 10 1e3 1e9",
                f"wrdata filter_{gear}.txt v(vctrl)", "destroy all"]
    return control_text(run)


def filter_figures(folder):
    """R, C1 and C2 from the impedance at vctrl: the total capacitance at 1 kHz, then R and C2 at
    100 MHz, where C1 is nearly a short and C2 is solved so that the branch's reactance is C1's."""
    found = {}
    for gear in (0, 1):
        path = folder / f"filter_{gear}.txt"
        rows = []
        with open(path) as handle:
            handle.readline()
            for line in handle:
                values = line.split()
                if len(values) >= 3:
                    rows.append((float(values[0]), complex(float(values[1]), float(values[2]))))

        def impedance(frequency):
            return min(rows, key=lambda row: abs(math.log(row[0] / frequency)))
        low_f, low_z = impedance(1e3)
        total = (1 / low_z).imag / (2 * math.pi * low_f)
        high_f, high_z = impedance(1e8)
        omega = 2 * math.pi * high_f
        admittance = 1 / high_z

        def mismatch(c2):
            return (1 / (admittance - 1j * omega * c2)).imag + 1 / (omega * (total - c2))
        low, high = 0.0, admittance.imag / omega
        for _ in range(100):
            middle = 0.5 * (low + high)
            if mismatch(low) * mismatch(middle) <= 0:
                high = middle
            else:
                low = middle
        c2 = 0.5 * (low + high)
        branch = 1 / (admittance - 1j * omega * c2)
        found["gear" if gear else "normal"] = {"r": branch.real, "c1": total - c2, "c2": c2}
    return found


def detector_stimulus():
    """The second ref and fb edges (25 ns), each edge counted from 20 ns on: up and dn may start
    high out of the reset at 0 (ff_cold), which put an extra fall ahead of the counted one and
    read a reset width of -19.8 ns."""
    after = "td=20n"
    return control_text(["tran 2p 50n 0 5p", "let vh = 0.5*v(vdd)[0]",
                         f"meas tran t_ref when v(ref)=vh rise=1 {after}", f"meas tran t_up when v(up)=vh rise=1 {after}",
                         f"meas tran t_up_end when v(up)=vh fall=1 {after}",
                         f"meas tran t_clk when v(xpfd.up_clk)=vh rise=1 {after}",
                         f"meas tran t_dn when v(dn)=vh rise=1 {after}", f"meas tran t_dn_end when v(dn)=vh fall=1 {after}",
                         "let reset_width = t_up_end - t_up", "let sample_delay = t_clk - t_ref",
                         "let up_delay = t_up - t_ref",
                         "print reset_width sample_delay up_delay"])


def detector_figures(log):
    detector = {}
    for name in ("reset_width", "sample_delay", "up_delay"):
        value = numbers(log, name)
        if not value:
            raise BenchError(f"the detector run gave no {name}")
        detector[name] = value[-1]
    # both pulses last one reset width after aligned edges, so a width outside 0 to 2 ns is a
    # misread edge, never a figure
    if not 0 < detector["reset_width"] < 2e-9:
        raise BenchError(f"the detector run read a reset width of {detector['reset_width'] * 1e12:.0f} ps")
    return detector


# the detector and pump held at a fixed phase error (fb behind ref), gear off: two cycles to
# settle, then the charge of the third. Zero error is measured with fb replaying the divider's
# own edges (charge_div.sp), because they set the locked phase and an ideal edge does not.
CHARGE_ERRORS = (-1000e-12, -400e-12, -100e-12, 100e-12, 400e-12, 1000e-12)
CHARGE_HELD_VC1 = 0.5
CHARGE_SETTLE = 2
CHARGE_CYCLES = 1
CHARGE_FIRST = 5e-9
# ref crosses mid-supply half its 125 ps edge and its 100 ohm and 30 fF behind its source, so the
# replayed fb rise is placed that late; its measured error must then lie within CHARGE_ALIGNED
REF_LAG = 62.5e-12 + 100 * 30e-15
CHARGE_ALIGNED = 20e-12
# the divider's edges, from 300 ps ahead of the mid-supply crossing to 500 ps after it
EDGE_SPAN = (300e-12, 500e-12)


def charge_window():
    start = CHARGE_FIRST + CHARGE_SETTLE * REF_PERIOD - 2e-9
    return start, start + CHARGE_CYCLES * REF_PERIOD


def charge_stimulus(ratios):
    start, stop = charge_window()
    run = [f"alterparam vhold={CHARGE_HELD_VC1}"]
    for ratio in ratios:
        half = ratio // 2
        for k, error in enumerate(CHARGE_ERRORS):
            run += [f"alterparam pm{i}={(half >> i) & 1}" for i in range(4)]
            run += [f"alterparam de={error:.4e}", "reset", f"tran 10p {stop:.4e} 0 50p",
                    f"meas tran q_{ratio}_{k} integ i(vhold) from={start:.4e} to={stop:.4e}",
                    f"print q_{ratio}_{k}", "destroy all"]
    return control_text(run)


def divider_edges(path, vdd, first):
    """The rise and fall of the divider's first fb pulse (rising at first), each as (time from its
    crossing, voltage)."""
    table = read_table(path)
    times, fb = table["time"], table["v(fb)"]
    rises = [t for t in crossings(times, fb, vdd / 2, True) if t > first - 1e-12]
    falls = crossings(times, fb, vdd / 2, False)
    if not rises:
        raise BenchError(f"{path}: no fb rise to replay")
    falls = [t for t in falls if t > rises[0]]
    if not falls:
        raise BenchError(f"{path}: no fb fall to replay")
    edges = []
    for at in (rises[0], falls[0]):
        edge = []
        for t, v in zip(times, fb):
            if -EDGE_SPAN[0] <= t - at <= EDGE_SPAN[1] and (not edge or t - at > edge[-1][0]):
                edge.append((t - at, v))
        edges.append(edge)
    return {"rise": edges[0], "fall": edges[1]}


def charge_div_stimulus(ratio, edges, high_cycles):
    """fb replaying the divider's edges on each ref edge, its fall after the divider's high time
    at this ratio's ring period, for the charge run's cycles."""
    start, stop = charge_window()
    high = high_cycles * REF_PERIOD / ratio
    low_level, high_level = edges["rise"][0][1], edges["rise"][-1][1]
    points = [(0.0, low_level)]
    for k in range(CHARGE_SETTLE + CHARGE_CYCLES + 1):
        rise = CHARGE_FIRST + REF_LAG + k * REF_PERIOD
        points += [(rise + t, v) for t, v in edges["rise"]]
        points += [(rise + high + t, v) for t, v in edges["fall"]]
    text = " ".join(f"{t:.6e} {v:.5f}" for t, v in points if t <= stop + 1e-9)
    half = ratio // 2
    run = [f"alterparam vhold={CHARGE_HELD_VC1}", *(f"alterparam pm{i}={(half >> i) & 1}" for i in range(4)),
           "reset", f"tran 10p {stop:.4e} 0 50p", "let vh = 0.5*v(vdd)[0]",
           f"meas tran q_div_{ratio} integ i(vhold) from={start:.4e} to={stop:.4e}",
           f"meas tran fb_edge when v(fb)=vh rise={CHARGE_SETTLE + 1}",
           f"meas tran ref_edge when v(ref)=vh rise={CHARGE_SETTLE + 1}",
           f"let e_div_{ratio} = fb_edge - ref_edge", f"print q_div_{ratio} e_div_{ratio}"]
    return f"Vfb fb 0 pwl({text})\n" + control_text(run)


def charge_figures(log, ratios):
    """Per ratio: the phase errors and the charge a cycle at each."""
    found = {}
    for ratio in ratios:
        charges = []
        for k, error in enumerate(CHARGE_ERRORS):
            value = numbers(log, f"q_{ratio}_{k}")
            if not value:
                raise BenchError(f"the pump's charge at N = {ratio} and {error * 1e12:.0f} ps was not measured")
            charges.append(value[-1] / CHARGE_CYCLES)
        found[str(ratio)] = {"error": list(CHARGE_ERRORS), "charge": charges}
    return found


def charge_div_figures(log, ratio):
    """The charge a cycle with the divider's fb edges, at the error it was measured at."""
    charge, error = numbers(log, f"q_div_{ratio}"), numbers(log, f"e_div_{ratio}")
    if not (charge and error):
        raise BenchError(f"the pump's charge with the divider's fb at N = {ratio} was not measured")
    if abs(error[-1]) > CHARGE_ALIGNED:
        raise BenchError(f"ref missed the divider's fb at N = {ratio} by {error[-1] * 1e12:.0f} ps")
    return {"error": error[-1], "charge": charge[-1] / CHARGE_CYCLES}


def charge_widths(charges, divided, pump, reset_width):
    """Per ratio: the charge a cycle against the phase error, the divider's point among the ideal
    ones, and what it holds beyond the static currents at the held vc1 over the pulses (up for the
    error plus a reset width when fb is behind, dn likewise when it leads), as a width of the mean
    of the two currents."""
    held = pump["vctrl"].index(min(pump["vctrl"], key=lambda v: abs(v - CHARGE_HELD_VC1)))
    found = {"vctrl": CHARGE_HELD_VC1}
    for ratio, measured in sorted(charges.items(), key=lambda item: int(item[0])):
        points = sorted([*zip(measured["error"], measured["charge"]),
                         (divided[ratio]["error"], divided[ratio]["charge"])])
        errors = [e for e, _ in points]
        if any(b <= a for a, b in zip(errors, errors[1:])):
            raise BenchError(f"the divider's point at N = {ratio} falls on an ideal one")
        up, down = pump[f"up_{ratio}_0"][held], pump[f"dn_{ratio}_0"][held]
        static = [up * (max(e, 0.0) + reset_width) - down * (max(-e, 0.0) + reset_width) for e in errors]
        found[ratio] = {"error": errors, "charge": [q for _, q in points],
                        "width": [(q - s) / (0.5 * (up + down)) for (_, q), s in zip(points, static)],
                        "divider_error": divided[ratio]["error"]}
    return found


def divider_stimulus(frequency):
    """The release lands mid-way through the clock's low phase, where the prescaler's own reset
    line (rstb2) follows it at once and gives the arming instant. fb rests high in reset, so its
    first rise and the fall after it come after the release."""
    run = []
    period = 1 / frequency
    release = 1.05e-9 + 2.75 * period
    for ratio in PUMP_RATIOS:
        half = ratio // 2
        stop = release + (ratio + 3) * period + 1e-9
        run += [f"alterparam mv={half}", f"alterparam fclk={frequency:.6e}", f"alterparam trel={release:.4e}",
                "reset", f"tran {0.02 * period:.4e} {stop:.4e} 0 {0.02 * period:.4e}",
                "let vh = 0.5*v(vdd)[0]",
                f"meas tran fb_first when v(fb)=vh rise=1 td={release:.4e}",
                "meas tran fb_fall when v(fb)=vh fall=1 td=fb_first",
                "meas tran armed when v(xdiv.rstb2)=vh rise=1",
                "meas tran clk_after when v(clk)=vh rise=1 td=armed",
                f"let first_{ratio} = fb_first", f"let clk_{ratio} = clk_after",
                f"let high_{ratio} = fb_fall - fb_first", f"let arm_{ratio} = armed - {release + 50e-12:.4e}",
                f"print first_{ratio} clk_{ratio} high_{ratio} arm_{ratio}",
                f"wrdata fb_{ratio}.txt v(fb)", "destroy all"]
    return control_text(["set wr_singlescale", "set wr_vecnames", *run])


def divider_figures(log, frequency):
    """For each ratio: the ring edge (counted from the first after the divider is armed) whose rise
    gives the first fb rise, the delay behind that edge, the fb high time in ring periods, and the
    arming delay behind the release."""
    found = {}
    period = 1 / frequency
    for ratio in PUMP_RATIOS:
        first, clk, high, arm = (numbers(log, f"{name}_{ratio}") for name in ("first", "clk", "high", "arm"))
        if not (first and clk and high and arm):
            raise BenchError(f"the divider gave no fb edge at N = {ratio}")
        edges = (first[-1] - clk[-1]) / period
        whole = math.floor(edges)
        found[str(ratio)] = {"first_edge": whole + 1, "delay": (edges - whole) * period,
                             "high_cycles": high[-1] / period, "arm_delay": arm[-1]}
    return found


GEAR_RATIOS = (8, 16)
GEAR_EDGES = {"on": 50e-9, "off": 200e-9}
GEAR_WINDOW = 100e-9


def gear_stimulus():
    """Per ratio: the settled step of vctrl after each gear edge and its area over GEAR_WINDOW."""
    run = []
    for ratio in GEAR_RATIOS:
        half = ratio // 2
        run += [f"alterparam pm{i}={(half >> i) & 1}" for i in range(4)]
        run += ["reset", "tran 50p 350n 0 100p"]
        for edge, at in GEAR_EDGES.items():
            tag = f"{edge}_{ratio}"
            end = at + GEAR_WINDOW
            run += [f"meas tran before_{tag} avg v(vctrl) from={at - 20e-9:.4e} to={at:.4e}",
                    f"meas tran after_{tag} avg v(vctrl) from={end - 20e-9:.4e} to={end:.4e}",
                    f"let kick = v(vctrl) - before_{tag}",
                    f"meas tran area_{tag} integ kick from={at:.4e} to={end:.4e}",
                    f"let step_{tag} = after_{tag} - before_{tag}", f"print step_{tag} area_{tag}"]
        run += ["destroy all"]
    return control_text(run)


def gear_figures(log, filter_normal):
    """Charge left on C2 (vctrl) and on C1 (vc1) by each gear edge, from the settled step and the
    area of vctrl: the step is the total over C1 + C2, and what the area holds beyond the step is
    the part across R, which decays with R C1 C2 / (C1 + C2)."""
    c1, c2, r = filter_normal["c1"], filter_normal["c2"], filter_normal["r"]
    total = c1 + c2
    tau = r * c1 * c2 / total
    found = {}
    for ratio in GEAR_RATIOS:
        found[str(ratio)] = {}
        for edge in GEAR_EDGES:
            tag = f"{edge}_{ratio}"
            step, area = numbers(log, f"step_{tag}"), numbers(log, f"area_{tag}")
            if not (step and area):
                raise BenchError(f"the gear {edge} edge at N = {ratio} was not measured")
            across = (area[-1] - step[-1] * GEAR_WINDOW) * total / (c1 * tau)
            charge = step[-1] * total
            # q2 / c2 - q1 / c1 = across, q1 + q2 = charge
            q2 = (across + charge / c1) / (1 / c2 + 1 / c1)
            found[str(ratio)][edge] = {"vctrl_charge": q2, "vc1_charge": charge - q2,
                                       "step": step[-1], "area": area[-1]}
    return found


# the gear's end in lock: ref and fb aligned, the gear falling one logic delay after ref edge
# GEAR_END_CYCLE, then GEAR_TAIL cycles; once with the pump pulsing and once with it idle. The
# gear ends after six cycles, once the pulses have brought the pump's nodes to their level in
# lock (the third cycle at tt), and its excess is the mean of the three cycles before. The tail
# is back at its level in lock seven cycles after the end.
GEAR_END_CYCLE = 6
GEAR_TAIL = 10
GEAR_HELD_VCTRL = 0.5


def gear_pulse_stimulus(vdd, logic_delay):
    cycles = GEAR_END_CYCLE + GEAR_TAIL
    first, edge, stop = 5e-9, 125e-12, 5e-9 + cycles * REF_PERIOD

    def clock(count):
        points = [(0.0, "0")]
        for k in range(count):
            rise = first + k * REF_PERIOD
            points += [(rise, "0"), (rise + edge, high), (rise + REF_PERIOD / 2, high),
                       (rise + REF_PERIOD / 2 + edge, "0")]
        return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"
    # the idle run holds ref and fb low (pclk = 0) and the deck holds the detector in reset
    high = f"{{pclk*{vdd:.4g}}}"
    end = first + GEAR_END_CYCLE * REF_PERIOD + logic_delay
    lines = [f"Vref refs 0 {clock(cycles)}", f"Vfb fbs 0 {clock(cycles)}",
             f"Vgear gears 0 pwl(0 {vdd:.4g} {end:.6e} {vdd:.4g} {end + 100e-12:.6e} 0)"]
    run = [f"alterparam vhold={GEAR_HELD_VCTRL}"]
    for ratio in GEAR_RATIOS:
        half = ratio // 2
        for pulsing in (1, 0):
            run += [f"alterparam pm{i}={(half >> i) & 1}" for i in range(4)]
            run += [f"alterparam pclk={pulsing}", "reset", f"tran 10p {stop:.4e} 0 50p"]
            for k in range(1, cycles):
                start = first + k * REF_PERIOD - 3e-9
                run.append(f"meas tran q_{ratio}_{pulsing}_{k} integ i(vout) from={start:.4e} "
                           f"to={start + REF_PERIOD:.4e}")
            run.append("destroy all")
    return "\n".join(lines) + "\n" + control_text(run)


def gear_pulse_figures(log, pump, reset_width):
    """Per ratio: the charge each cycle leaves beyond the static currents over the pulses, in gear
    and after it, and the extra charge of each cycle from the gear's end on (the edge's own cycle
    first) over the pump's pulses, beyond what the same cycles give idle."""
    cycles = GEAR_END_CYCLE + GEAR_TAIL
    held = pump["vctrl"].index(min(pump["vctrl"], key=lambda v: abs(v - GEAR_HELD_VCTRL)))
    found = {"vctrl": GEAR_HELD_VCTRL}
    for ratio in GEAR_RATIOS:
        charge = {}
        for pulsing in (1, 0):
            for k in range(1, cycles):
                value = re.findall(rf"(?m)^q_{ratio}_{pulsing}_{k}\s*=\s*([-+0-9.eE]+)\s", log)
                if not value:
                    raise BenchError(f"the gear end in lock gave no charge at N = {ratio}, cycle {k}")
                charge[pulsing, k] = float(value[-1])
        pulses = {k: charge[1, k] - charge[0, k] for k in range(1, cycles)}
        settled = sum(pulses[k] for k in range(cycles - 3, cycles)) / 3
        plain = [(pump[f"up_{ratio}_{gear}"][held] - pump[f"dn_{ratio}_{gear}"][held]) * reset_width
                 for gear in (0, 1)]
        found[str(ratio)] = {
            "normal_excess": sum(charge[1, k] for k in range(cycles - 3, cycles)) / 3 - plain[0],
            "gear_excess": sum(charge[1, k] for k in range(GEAR_END_CYCLE - 3, GEAR_END_CYCLE)) / 3 - plain[1],
            "end_tail": [pulses[k] - settled for k in range(GEAR_END_CYCLE, cycles)]}
    return found


def precharge_stimulus(corner_temp):
    run = []
    for temp in sorted({corner_temp, *TEMPERATURE_ENDS}):
        run += [f"option temp={temp}", "op", f"let vpre_{'m' if temp < 0 else ''}{abs(temp)} = v(xpre.vpre)",
                f"print vpre_{'m' if temp < 0 else ''}{abs(temp)}"]
    run += [f"option temp={corner_temp}", "set wr_singlescale", "set wr_vecnames"]
    for start in (0.4, 0.6):
        tag = int(round(start * 100))
        run += [f"alterparam vstart={start}", "reset", "tran 0.2n 240n 0 0.5n",
                "meas tran vpre_run find v(xpre.vpre) at=200n",
                f"meas tran vctrl_{tag} find v(vctrl) at=219n", f"meas tran vc1_{tag} find v(vc1) at=219n",
                "let gap = abs(v(vc1) - vpre_run)",
                f"let level = abs({start} - vpre_run)/2.718281828",
                f"meas tran reach_{tag} when gap=$&level fall=1",
                f"print vctrl_{tag} vc1_{tag} reach_{tag} vpre_run", "destroy all"]
    return control_text(run)


def temperature_key(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp)}"


def precharge_figures(log, corner_temp):
    vpre = {}
    for temp in sorted({corner_temp, *TEMPERATURE_ENDS}):
        found = numbers(log, f"vpre_{temperature_key(temp)}")
        if not found:
            raise BenchError(f"vpre at {temp} C was not measured")
        vpre[str(temp)] = found[-1]
    levels, reach = [], []
    for tag in (40, 60):
        for name in (f"vctrl_{tag}", f"vc1_{tag}"):
            found = numbers(log, name)
            if not found:
                raise BenchError(f"the precharge run from 0.{tag} V gave no {name}")
            levels.append(found[-1])
        found = numbers(log, f"reach_{tag}")
        if not found:
            raise BenchError(f"the precharge from 0.{tag} V never came within 1/e of vpre")
        reach.append(found[-1] - 20.05e-9)
    return {"vpre": vpre, "level": sum(levels) / len(levels), "time_constant": max(reach)}


def dac_stimulus():
    run = []
    for band in range(BANDS):
        run += [f"alterparam band={band}", "reset", "op", f"let beta_{band} = v(fb)/v(top)", f"print beta_{band}"]
    return control_text(run)


def logic_stimulus():
    return control_text(["tran 5p 50n 0 10p", "let vh = 0.5*v(vdd)[0]",
                         "meas tran t_clk when v(clk)=vh rise=2", "meas tran t_line when v(line)=vh cross=1 from=t_clk",
                         "let line_delay = t_line - t_clk", "print line_delay"])


# ---------------------------------------------------------------- measurement jobs

def job_regulator(folder, vdd, bands, slew, tag):
    # The first band is held once more ahead of the walk, because its own step would otherwise
    # fall in the regulator's and ring's start-up and read a wrong gain.
    walk = [bands[0], *bands]
    stimulus, _ = regulator_stimulus(vdd, walk, slew)
    log, seconds, points = ngspice(folder, "reg.sp", tag, stimulus)
    found, slew_table = regulator_figures(folder / tag / "regulator.txt", walk, vdd, slew)
    return found[1:], slew_table, seconds, points


def job_ring(folder, vdd, temperatures, tag):
    log, seconds, points = ngspice(folder, "ring.sp", tag, ring_stimulus(vdd, temperatures))
    curves = {str(temp): ring_figures(folder / tag / f"ring_{temp}.txt", vdd) for temp in temperatures}
    return curves, seconds, points


def job_small(folder, vdd, corner_temp):
    """The quick decks, one after another."""
    seconds, points, found = 0.0, 0, {}
    log, s, p = ngspice(folder, "dac.sp", "dac", dac_stimulus())
    seconds, points = seconds + s, points + p
    beta = []
    for band in range(BANDS):
        value = numbers(log, f"beta_{band}")
        if not value:
            raise BenchError(f"the band DAC gave no fraction at band {band}")
        beta.append(value[-1])
    found["beta"] = beta

    log, s, p = ngspice(folder, "pump.sp", "pump", pump_stimulus())
    seconds, points = seconds + s, points + p
    found["pump"] = pump_figures(folder / "pump")

    log, s, p = ngspice(folder, "filter.sp", "filter", filter_stimulus())
    seconds, points = seconds + s, points + p
    found["filter"] = filter_figures(folder / "filter")

    log, s, p = ngspice(folder, "pfd.sp", "pfd", detector_stimulus())
    seconds, points = seconds + s, points + p
    found["detector"] = detector_figures(log)

    log, s, p = ngspice(folder, "gear.sp", "gear", gear_stimulus())
    seconds, points = seconds + s, points + p
    found["gear_kick"] = gear_figures(log, found["filter"]["normal"])

    log, s, p = ngspice(folder, "precharge.sp", "precharge", precharge_stimulus(corner_temp))
    seconds, points = seconds + s, points + p
    found["precharge"] = precharge_figures(log, corner_temp)

    log, s, p = ngspice(folder, "logic.sp", "logic", logic_stimulus())
    seconds, points = seconds + s, points + p
    value = numbers(log, "line_delay")
    if not value:
        raise BenchError("the logic line delay was not measured")
    found["logic_delay"] = value[-1]

    log, s, p = ngspice(folder, "gear_pulse.sp", "gear_pulse", gear_pulse_stimulus(vdd, found["logic_delay"]))
    seconds, points = seconds + s, points + p
    found["gear_pulse"] = gear_pulse_figures(log, found["pump"], found["detector"]["reset_width"])
    return found, seconds, points


DIVIDER_CLOCK = 800e6


def job_divider(folder, vdd, ready):
    """The divider's figures, and its first fb pulse for the charge runs' replay (set in ready)."""
    try:
        log, seconds, points = ngspice(folder, "div.sp", "div", divider_stimulus(DIVIDER_CLOCK))
        found = divider_figures(log, DIVIDER_CLOCK)
        edges = {str(ratio): divider_edges(folder / "div" / f"fb_{ratio}.txt", vdd, number(log, f"first_{ratio}"))
                 for ratio in PUMP_RATIOS}
    except BaseException as error:
        ready.set_exception(error)
        raise
    ready.set_result((found, edges))
    return found, seconds, points


def job_charge(folder, ratios, tag, divider):
    """The charge against phase error with ideal edges, then at zero error with the divider's."""
    log, seconds, points = ngspice(folder, "charge.sp", tag, charge_stimulus(ratios))
    found = charge_figures(log, ratios)
    figures, edges = divider.result()
    zero = {}
    for ratio in ratios:
        stimulus = charge_div_stimulus(ratio, edges[str(ratio)], figures[str(ratio)]["high_cycles"])
        log, more, extra = ngspice(folder, "charge_div.sp", f"{tag}_div{ratio}", stimulus)
        zero[str(ratio)] = charge_div_figures(log, ratio)
        seconds, points = seconds + more, points + extra
    return (found, zero), seconds, points


def measure(folder, vdd, corner_temp):
    """Every block figure the model reads, in two ngspice processes at a time."""
    temperatures = sorted({corner_temp, *TEMPERATURE_ENDS})
    RUNNERS.setdefault(Path(folder).resolve(), Runner(folder))
    lower, upper = list(range(BANDS // 2)), list(range(BANDS // 2, BANDS))
    divider = concurrent.futures.Future()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        # the quick decks end with the gear's end in lock, so they share a lane with the short walk;
        # the pump's charge against phase error is split between the lanes' ends, and both wait
        # for the divider's edges, which come first in the second lane
        first = pool.submit(lambda: (job_regulator(folder, vdd, upper, True, "reg_high"),
                                     job_ring(folder, vdd, temperatures[:-1], "ring_a"),
                                     job_ring(folder, vdd, temperatures[-1:], "ring_b"),
                                     job_charge(folder, (12, 16), "charge_a", divider)))
        second = pool.submit(lambda: (job_divider(folder, vdd, divider),
                                      job_regulator(folder, vdd, lower, False, "reg_low"),
                                      job_small(folder, vdd, corner_temp),
                                      job_charge(folder, (8,), "charge_b", divider)))
        (reg_high, ring_a, ring_b, charge_a), (div, reg_low, small, charge_b) = first.result(), second.result()
    bands = reg_low[0] + reg_high[0]
    # The step's own gain where the ring ran through it; with the ring stopped, the DAC's ratio.
    for found in bands:
        found["gain"] = found["fit_gain"] if found["ring_period"] > 0 else 1 / small[0]["beta"][found["band"]]
    small_found = small[0]
    blocks = {
        "ref_period": REF_PERIOD,
        "vdd": vdd,
        "temperature": corner_temp,
        "temperatures": temperatures,
        "dac_beta": small_found["beta"],
        "regulator": {"vctrl": REG_VCTRL, "bands": bands, "slew": reg_high[1]},
        "ring": {**ring_a[0], **ring_b[0]},
        "pump": small_found["pump"],
        "filter": small_found["filter"],
        "detector": small_found["detector"],
        "divider": div[0],
        "precharge": small_found["precharge"],
        "logic_delay": small_found["logic_delay"],
        "gear_kick": small_found["gear_kick"],
        "gear_pulse": small_found["gear_pulse"],
        "pump_charge": charge_widths({**charge_a[0][0], **charge_b[0][0]}, {**charge_a[0][1], **charge_b[0][1]},
                                     small_found["pump"],
                                     small_found["detector"]["reset_width"]),
    }
    spice_seconds = div[1] + reg_low[2] + reg_high[2] + ring_a[1] + ring_b[1] + small[1] + charge_a[1] + charge_b[1]
    spice_points = div[2] + reg_low[3] + reg_high[3] + ring_a[2] + ring_b[2] + small[2] + charge_a[2] + charge_b[2]
    return blocks, spice_seconds, spice_points


# ---------------------------------------------------------------- model

def summary(blocks):
    """The measured parameters, for comparison with the block benches."""
    filters = blocks["filter"]
    print(f"# filter: R {filters['normal']['r'] / 1e3:.3f} kohm (gear {filters['gear']['r'] / 1e3:.3f}), "
          f"C1 {filters['normal']['c1'] * 1e12:.2f} pF, C2 {filters['normal']['c2'] * 1e12:.3f} pF")
    pump = blocks["pump"]
    middle = min(range(len(pump["vctrl"])), key=lambda i: abs(pump["vctrl"][i] - 0.5))
    for ratio in PUMP_RATIOS:
        up, down = pump[f"up_{ratio}_0"][middle], pump[f"dn_{ratio}_0"][middle]
        geared = pump[f"up_{ratio}_1"][middle]
        print(f"# pump at 0.5 V, N = {ratio}: up {up * 1e6:.3f} uA, dn {down * 1e6:.3f} uA, "
              f"gear up {geared * 1e6:.3f} uA ({geared / up:.3f} x)")
    detector = blocks["detector"]
    print(f"# detector: reset width {detector['reset_width'] * 1e12:.0f} ps, late sampling delay "
          f"{detector['sample_delay'] * 1e9:.3f} ns; logic line delay {blocks['logic_delay'] * 1e9:.3f} ns")
    for ratio, found in blocks["divider"].items():
        print(f"# divider N = {ratio}: first fb on ring rise {found['first_edge']} after arming "
              f"({found['arm_delay'] * 1e12:.0f} ps), {found['delay'] * 1e12:.0f} ps behind it")
    pre = blocks["precharge"]
    print("# vpre: " + ", ".join(f"{value:.4f} V at {temp} C" for temp, value in pre["vpre"].items())
          + f"; filter left at {pre['level']:.4f} V, time constant {pre['time_constant'] * 1e9:.1f} ns")
    beta = blocks["dac_beta"]
    print(f"# band DAC fraction {beta[0]:.4f} (band 0) to {beta[-1]:.4f} (band 31)")
    for found in blocks["regulator"]["bands"][::5] + blocks["regulator"]["bands"][-1:]:
        print(f"# regulator band {found['band']}: vring {found['vring']:.4f} V at {REG_VCTRL} V, gain "
              f"{found['gain']:.3f}, poles at {found['omega'] / (2 * math.pi) / 1e6:.1f} MHz with zeta "
              f"{found['zeta']:.3f}")
    slew = blocks["regulator"]["slew"]
    print(f"# regulator slew down: {slew['rate'][0] * 1e-6:.1f} V/us at {slew['vring'][0]:.3f} V to "
          f"{slew['rate'][-1] * 1e-6:.1f} V/us at {slew['vring'][-1]:.3f} V")
    for temp, ring in blocks["ring"].items():
        for target in (400e6, 800e6):
            supply = next((v for v, f in zip(ring["vring"], ring["freq"]) if f >= target), None)
            if supply is not None:
                print(f"# ring at {temp} C: {target / 1e6:.0f} MHz at vring {supply:.3f} V")
    charge = blocks["pump_charge"]
    for ratio, found in charge.items():
        if ratio == "vctrl":
            continue
        print(f"# pump charge a cycle at N = {ratio}, vc1 held at {charge['vctrl']} V: "
              + ", ".join(f"{q * 1e15:.3f} fC at {e * 1e12:.0f} ps" for e, q in zip(found["error"], found["charge"]))
              + f" (the divider's fb at {found['divider_error'] * 1e12:.1f} ps)")
    for ratio, edges in blocks["gear_kick"].items():
        print(f"# gear kick N = {ratio}: on {edges['on']['area'] * 1e12:.1f} mV ns, "
              f"off {edges['off']['area'] * 1e12:.1f} mV ns on vctrl over 100 ns")


def run_model(blocks_path, arguments):
    binary = Path(os.environ.get("POMREL_MODEL", ROOT / "build/model/pomrel_model"))
    if not binary.exists():
        raise BenchError(f"{binary} is not built")
    done = subprocess.run([str(binary), "--blocks", str(blocks_path), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"the model failed: {(done.stderr.strip() or done.stdout.strip())[-2000:]}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--blocks-only", action="store_true", help="measure and write blocks.json, run no model")
    arguments = parser.parse_args()
    default_vdd, default_temp = CORNERS.get(arguments.corner, (1.8, 27))
    vdd = float(os.environ.get("SIGNOFF_VDD", default_vdd))
    corner_temp = int(round(float(os.environ.get("SIGNOFF_TEMP", default_temp))))
    folder = Path(arguments.out or ROOT / "build/model_bench" / arguments.corner).resolve()
    started = time.time()
    prepare(folder, arguments.corner)

    blocks, spice_seconds, spice_points = measure(folder, vdd, corner_temp)
    blocks["corner"] = arguments.corner
    blocks_path = folder / "blocks.json"
    blocks_path.write_text(json.dumps(blocks, indent=1))
    measured = time.time() - started
    runner = RUNNERS[folder]
    cpu = dict(runner.cpu)
    for name, seconds, points in runner.times:
        rate = f", {points / seconds:.0f} points a second" if points else ""
        print(f"# {name}: {cpu.get(name, 0.0):.1f} CPU s, {seconds:.1f} s{rate}")
    print(f"# blocks measured in {measured / 60:.2f} minutes ({spice_points} transient points, "
          f"{spice_seconds / 60:.2f} ngspice minutes in two processes, "
          f"{sum(cpu.values()) / 60:.2f} ngspice CPU minutes)")
    summary(blocks)
    if not arguments.blocks_only:
        output = run_model(blocks_path, ["bench"])
        sys.stdout.write(output)
        print(f"bench_minutes = {(time.time() - started) / 60:.2f}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"# bench, ngspice and model CPU: {spent / 60:.2f} core-minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
