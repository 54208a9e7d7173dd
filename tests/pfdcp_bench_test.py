#!/usr/bin/env python3
"""Short tests of the pfdcp bench's arithmetic: ring cycles, oscillator gain in use, spur."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pfdcp_bench as bench  # noqa: E402


def ramp_points(slopes, start=0.8, stop=1.4, count=600):
    """(vring, f) pairs of a piecewise-linear ring curve, 400 MHz at vring 0.9 V. slopes holds the
    slope below and above 600 MHz, in Hz/V."""
    low, high = slopes
    knee = 0.9 + 200e6 / low
    points = []
    for i in range(count):
        vring = start + (stop - start) * i / (count - 1)
        if vring <= knee:
            freq = 400e6 + low * (vring - 0.9)
        else:
            freq = 600e6 + high * (vring - knee)
        points.append((vring, freq))
    return points


class Spur(unittest.TestCase):
    def test_known_answer(self):
        # 0.4 mV peak at 5 GHz/V: index 0.04, sidebands of 0.02, -33.98 dBc
        self.assertAlmostEqual(bench.spur_dbc(5e9, 0.4e-3), 20 * math.log10(0.02), places=6)
        self.assertTrue(-34.1 < bench.spur_dbc(5e9, 0.4e-3) < -33.9)


class GainInUse(unittest.TestCase):
    def test_single_slope(self):
        # 2 GHz/V on the ring and a band gain of 2.0 keep vctrl in the lock window: 4 GHz/V
        gain, freq, vctrl = bench.gain_in_use(ramp_points((2e9, 2e9)), 2.0)
        self.assertTrue(3.96e9 < gain < 4.04e9, gain)

    def test_steeper_low(self):
        gain, freq, _ = bench.gain_in_use(ramp_points((3e9, 1.5e9)), 2.0)
        self.assertTrue(5.9e9 < gain < 6.1e9, gain)
        self.assertLess(freq, 610e6)

    def test_steeper_high(self):
        gain, freq, _ = bench.gain_in_use(ramp_points((1.5e9, 3e9)), 2.0)
        self.assertTrue(5.9e9 < gain < 6.1e9, gain)
        self.assertGreater(freq, 590e6)

    def test_below_lock_window(self):
        # band gain 3.0 puts vctrl at 0.30 to 0.37 V for 400 to 800 MHz: a lower band holds each
        # frequency at 0.40 V at best, so the gain is 3.0 x 2 GHz/V x vctrl / 0.40, largest at 800 MHz
        gain, freq, vctrl = bench.gain_in_use(ramp_points((2e9, 2e9)), 3.0)
        expected = 3.0 * 2e9 * (1.1 / 3.0) / 0.40
        self.assertTrue(0.99 * expected < gain < 1.01 * expected, gain)
        self.assertTrue(790e6 < freq <= 800e6, freq)

    def test_short_ramp_fails(self):
        points = [p for p in ramp_points((2e9, 2e9)) if p[1] < 700e6]
        with self.assertRaises(bench.BenchError):
            bench.gain_in_use(points, 2.0)

    def test_too_few_cycles_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.gain_in_use(ramp_points((2e9, 2e9), count=10), 2.0)


class RingCycles(unittest.TestCase):
    def test_frequency_and_supply(self):
        # a 500 MHz square wave sampled every 10 ps on a flat 1.0 V supply
        times = [i * 10e-12 for i in range(2000)]
        clk = [1.8 if (t % 2e-9) < 1e-9 else 0.0 for t in times]
        table = {"time": times, "v(vring)": [1.0] * len(times), "v(clk)": clk}
        points = bench.ring_points(table, 1.8)
        self.assertGreater(len(points), 5)
        for vring, freq in points:
            self.assertTrue(499e6 < freq < 501e6, freq)
            self.assertAlmostEqual(vring, 1.0, places=6)

    def test_garbled_table_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write(" time v(vring) v(clk)\n 0 1.0 0\n 1e-11 1.0\n")
        with self.assertRaises(bench.BenchError):
            bench.read_table(handle.name)
        Path(handle.name).unlink()

    def test_missing_figure_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.number("ripple_50mhz_mv_at_v035 = 0.04\n", "window_errors")


if __name__ == "__main__":
    unittest.main()
