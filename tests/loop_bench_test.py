#!/usr/bin/env python3
"""Short tests of the loop bench's arithmetic: the calibration's correction, the start frequency and the cycles' count."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import loop_bench as bench  # noqa: E402
from benchlib import BenchError  # noqa: E402


class NextControl(unittest.TestCase):
    def test_first_trial_uses_the_given_slope(self):
        # 10 MHz slow at 4 GHz/V: 2.5 mV up
        self.assertAlmostEqual(bench.next_control([(0.5, 790e6)], 800e6, 4e9), 0.5025, places=9)
        # 10 MHz fast: 2.5 mV down
        self.assertAlmostEqual(bench.next_control([(0.5, 810e6)], 800e6, 4e9), 0.4975, places=9)

    def test_secant_replaces_the_given_slope(self):
        # the trials give 2 GHz/V, half the block curves' slope: the last 2 MHz take 1 mV, not 0.5
        trials = [(0.500, 790e6), (0.504, 798e6)]
        self.assertAlmostEqual(bench.next_control(trials, 800e6, 4e9), 0.505, places=9)

    def test_close_trials_keep_the_given_slope(self):
        trials = [(0.5, 799.9e6), (0.50005, 799.96e6)]
        self.assertAlmostEqual(bench.next_control(trials, 800e6, 4e9), 0.50005 + 0.04e6 / 4e9, places=12)

    def test_falling_or_wild_slope_fails(self):
        with self.assertRaises(BenchError):
            bench.next_control([(0.500, 800e6), (0.504, 790e6)], 800e6, 4e9)
        with self.assertRaises(BenchError):
            bench.next_control([(0.500, 790e6), (0.501, 850e6)], 800e6, 4e9)

    def test_missing_input_fails(self):
        with self.assertRaises(BenchError):
            bench.next_control([], 800e6, 4e9)
        with self.assertRaises(BenchError):
            bench.next_control([(0.5, 0.0)], 800e6, 4e9)
        with self.assertRaises(BenchError):
            bench.next_control([(0.5, 790e6)], 800e6, float("nan"))


class FrequencyOffset(unittest.TestCase):
    def test_known_answer(self):
        # 1.2504 ns edges against 800 MHz: 0.032 % slow
        edges = [k * 1.2504e-9 for k in range(40)]
        offset = bench.frequency_offset(edges, 0.0, 20e-9, 800e6)
        self.assertAlmostEqual(offset, 1.25 / 1.2504 - 1, places=9)

    def test_fast_ring_is_positive(self):
        edges = [k * 1.2496e-9 for k in range(40)]
        self.assertAlmostEqual(bench.frequency_offset(edges, 0.0, 20e-9, 800e6), 1.25 / 1.2496 - 1, places=9)

    def test_too_few_edges_fail(self):
        with self.assertRaises(BenchError):
            bench.frequency_offset([k * 1.25e-9 for k in range(40)], 0.0, 5e-9, 800e6)
        with self.assertRaises(BenchError):
            bench.frequency_offset([], 0.0, 20e-9, 800e6)


class ReferredOffset(unittest.TestCase):
    """The ring's offset over a window, with the loop's correction taken off by the slope."""

    def wave(self, control, rise):
        times = [k * 1e-9 for k in range(0, 251)]
        return times, [control + rise * t / 250e-9 for t in times]

    def edges(self, frequency):
        return [k / frequency for k in range(0, 200)]

    def test_correction_is_taken_off(self):
        # control rises 1 mV over the window, the ring follows at 2.4 GHz/V, started 0.01 % slow
        times, control = self.wave(0.5, 1e-3)
        slope, target = 2.4e9, 800e6
        start_frequency = target * (1 - 1e-4)
        ring, t, k = [], 0.0, 0
        while t < 240e-9:
            ring.append(t)
            t += 1 / (start_frequency + slope * 1e-3 * t / 250e-9)
        offset = bench.referred_offset(ring, times, control, 10e-9, 230e-9, target, 0.5, slope)
        self.assertAlmostEqual(offset, -1e-4, delta=1e-5)

    def test_wrong_sign_of_correction_is_seen(self):
        times, control = self.wave(0.5, 1e-3)
        ring = self.edges(800e6)
        offset = bench.referred_offset(ring, times, control, 10e-9, 230e-9, 800e6, 0.5, 2.4e9)
        # the control sat 0.48 mV above its start on average while the ring stayed put: at
        # 2.4 GHz/V that is -0.144 % referred
        self.assertAlmostEqual(offset, -1.44e-3, delta=1e-5)

    def test_missing_slope_or_short_window_fails(self):
        times, control = self.wave(0.5, 0.0)
        with self.assertRaises(BenchError):
            bench.referred_offset(self.edges(800e6), times, control, 10e-9, 230e-9, 800e6, 0.5, 0.0)
        with self.assertRaises(BenchError):
            bench.referred_offset(self.edges(800e6), times, control, 10e-9, 12e-9, 800e6, 0.5, 2.4e9)
        with self.assertRaises(BenchError):
            bench.referred_offset(self.edges(800e6), times[:50], control[:50], 10e-9, 230e-9, 800e6, 0.5, 2.4e9)


class CycleErrors(unittest.TestCase):
    """Ten cycles from 150 ps late, corrected about 30 ps a cycle towards a locked phase e0."""

    def cycles(self, zero=-59e-12, gain=2e-3, count=16):
        errors = [zero + 209e-12 * 0.8 ** k for k in range(10)]
        charges = [gain * (e - zero) for e in errors]
        return [count] * 10, errors, charges

    def test_working_loop_counts_nothing(self):
        # the error crosses zero on its way to -59 ps, so against the raw error cycles 7 to 9 would
        # read as wrong
        counts, errors, charges = self.cycles()
        found, slope, correlation, zero, judged = bench.cycle_errors(counts, errors, charges, 16)
        self.assertEqual(found, 0)
        self.assertAlmostEqual(slope, 2e-3, places=9)
        self.assertAlmostEqual(zero, -59e-12, delta=1e-15)
        self.assertGreater(correlation, 0.99)
        self.assertEqual(judged, 10)

    def test_wrong_ring_count_is_counted(self):
        counts, errors, charges = self.cycles()
        counts[3] = 17
        counts[7] = 15
        self.assertEqual(bench.cycle_errors(counts, errors, charges, 16)[0], 2)
        self.assertEqual(bench.cycle_errors(counts, errors, charges, 17)[0], 9)

    def test_swapped_sign_counts_every_cycle(self):
        counts, errors, charges = self.cycles()
        found, slope = bench.cycle_errors(counts, errors, [-q for q in charges], 16)[:2]
        self.assertEqual(found, 10)
        self.assertLess(slope, 0)

    def test_one_cycle_against_the_fit(self):
        # one middle cycle charges the wrong way, 30 % of its due
        for wrong in (4, 5):
            counts, errors, charges = self.cycles()
            charges[wrong] = -0.3 * charges[wrong]
            found, slope, correlation = bench.cycle_errors(counts, errors, charges, 16)[:3]
            self.assertGreater(correlation, 0.8)
            self.assertEqual(found, 1)

    def test_weak_fit_counts_every_cycle(self):
        counts, errors, charges = self.cycles()
        charges = [q * (1 if k % 2 else -0.2) for k, q in enumerate(charges)]
        self.assertEqual(bench.cycle_errors(counts, errors, charges, 16)[0], 10)

    def test_deadband_leaves_cycles_near_zero(self):
        counts, errors, charges = self.cycles()
        errors[9], charges[9] = -59e-12 + 10e-12, -1e-15
        found, _, _, _, judged = bench.cycle_errors(counts, errors, charges, 16)
        self.assertEqual(found, 0)
        self.assertLess(judged, 10)

    def test_missing_or_garbled_input_fails(self):
        counts, errors, charges = self.cycles()
        with self.assertRaises(BenchError):
            bench.cycle_errors([], errors, charges, 16)
        with self.assertRaises(BenchError):
            bench.cycle_errors(counts, errors, charges[:5], 16)
        with self.assertRaises(BenchError):
            bench.cycle_errors(counts, errors[:-1] + [float("nan")], charges, 16)


class MeanBetween(unittest.TestCase):
    def test_ramp(self):
        times = [0.0, 1e-9, 2e-9]
        self.assertAlmostEqual(bench.mean_between(times, [0.0, 1.0, 0.0], 0.5e-9, 1.5e-9), 0.75, places=12)

    def test_outside_fails(self):
        with self.assertRaises(BenchError):
            bench.mean_between([0.0, 1e-9], [0.0, 1.0], 0.5e-9, 2e-9)
        with self.assertRaises(BenchError):
            bench.mean_between([0.0, 1e-9], [0.0, 1.0], 0.8e-9, 0.2e-9)


if __name__ == "__main__":
    unittest.main()
