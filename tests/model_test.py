#!/usr/bin/env python3
"""Short tests of the loop model and its bench's arithmetic: the pump's charge a cycle against
the phase error, the detector's reset width, and blocks files the model must refuse."""

import copy
import json
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import model_bench as bench  # noqa: E402
from benchlib import BenchError  # noqa: E402

MODEL = Path(os.environ.get("POMREL_MODEL", ROOT / "build/model/pomrel_model"))
BLOCKS = ROOT / "tests/cases/blocks_tt.json"


def run_model(blocks, *arguments):
    """The model on a blocks dictionary: exit code, figures and error text."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "blocks.json"
        path.write_text(json.dumps(blocks))
        done = subprocess.run([str(MODEL), "--blocks", str(path), *arguments], capture_output=True, text=True)
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


class ChargeWidths(unittest.TestCase):
    pump = {"vctrl": [0.45, 0.5, 0.55], "up_12_0": [0, 10e-6, 0], "dn_12_0": [0, 8e-6, 0]}

    def static(self, error, reset_width):
        return 10e-6 * (max(error, 0) + reset_width) - 8e-6 * (max(-error, 0) + reset_width)

    def widths(self, extra):
        errors = list(bench.CHARGE_ERRORS)
        charges = {"12": {"error": errors, "charge": [self.static(e, 200e-12) + extra for e in errors]}}
        divided = {"12": {"error": 3e-12, "charge": self.static(3e-12, 200e-12) + extra}}
        return bench.charge_widths(charges, divided, self.pump, 200e-12)

    def test_static_pulses_leave_no_width(self):
        for width in self.widths(0.0)["12"]["width"]:
            self.assertAlmostEqual(width, 0.0, delta=1e-16)

    def test_extra_charge_as_width_of_the_mean_current(self):
        # 0.9 fC beyond the static pulses over the mean of 10 and 8 uA is 100 ps, whatever the sign
        # of the error; up and dn swapped would read 90 or 112.5 ps
        found = self.widths(0.9e-15)["12"]
        for width in found["width"]:
            self.assertAlmostEqual(width, 100e-12, delta=1e-15)
        self.assertEqual(found["error"], sorted([*bench.CHARGE_ERRORS, 3e-12]))

    def test_unmeasured_point_fails(self):
        log = "".join(f"q_12_{k} = 1e-15\n" for k in range(len(bench.CHARGE_ERRORS) - 1))
        with self.assertRaises(BenchError):
            bench.charge_figures(log, (12,))

    def test_divider_point(self):
        found = bench.charge_div_figures("q_div_12 = -1.2e-15\ne_div_12 = 4e-13\n", 12)
        self.assertAlmostEqual(found["charge"], -1.2e-15 / bench.CHARGE_CYCLES, delta=1e-20)
        with self.assertRaises(BenchError):
            bench.charge_div_figures("q_div_12 = -1.2e-15\n", 12)
        # ref a ring period off the divider's rise is no zero-error point
        with self.assertRaises(BenchError):
            bench.charge_div_figures("q_div_12 = -1.2e-15\ne_div_12 = 1.6e-09\n", 12)


class Detector(unittest.TestCase):
    def test_reset_width(self):
        found = bench.detector_figures("reset_width = 1.913e-10\nsample_delay = 1.377e-09\nup_delay = 3.66e-10\n")
        self.assertAlmostEqual(found["reset_width"], 191.3e-12, delta=1e-15)

    def test_misread_edge_fails(self):
        # the ff_cold run that counted a fall out of the reset read -19.8 ns
        with self.assertRaises(BenchError):
            bench.detector_figures("reset_width = -1.98481e-08\nsample_delay = 1.08e-09\nup_delay = 2.86e-10\n")

    def test_missing_figure_fails(self):
        with self.assertRaises(BenchError):
            bench.detector_figures("reset_width = 1.9e-10\nsample_delay = 1.3e-09\n")


@unittest.skipUnless(BLOCKS.exists(), "no tt blocks file")
class Model(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not MODEL.exists():
            raise AssertionError(f"{MODEL} is not built (make model)")
        cls.blocks = json.loads(BLOCKS.read_text())

    def test_step(self):
        status, figures, error = run_model(self.blocks, "step")
        self.assertEqual(status, 0, error)
        self.assertTrue(900 < figures["peak_error_ps"] < 1200, figures)
        self.assertTrue(0 < figures["settle_us"] < 1.6, figures)

    def test_start_offset_moves_the_first_fb_periods(self):
        # the first fb period is N ring cycles, so a ring started F fast shortens it by F of a ref
        # period against the run without the offset, before the loop has pulled either in
        periods = {}
        for offset in (0.0, 2e-3, -2e-3):
            with tempfile.TemporaryDirectory() as folder:
                series = Path(folder) / "series.csv"
                status, _, error = run_model(self.blocks, "step", "--start-offset", str(offset),
                                             "--series", str(series))
                self.assertEqual(status, 0, error)
                rows = [line.split(",") for line in series.read_text().split("\n")[1:] if line]
            edges = [float(row[0]) + float(row[1]) * 1e-12 for row in rows]
            periods[offset] = edges[1] - edges[0]
        period = self.blocks["ref_period"]
        for offset in (2e-3, -2e-3):
            moved = (periods[offset] - periods[0.0]) / period
            self.assertAlmostEqual(moved, -offset, delta=0.2 * abs(offset), msg=periods)

    def test_bad_start_offset_fails(self):
        for value in ("0.5", "nan", "fast"):
            status, _, error = run_model(self.blocks, "step", "--start-offset", value)
            self.assertNotEqual(status, 0, value)
            self.assertIn("--start-offset", error)

    def test_width_moves_the_static_phase(self):
        # an extra width W a cycle is cancelled by a phase error of about -W: 50 ps against -50 ps
        # moves the settled phase by 100 ps, the other way
        settled = {}
        for width in (50e-12, -50e-12):
            blocks = copy.deepcopy(self.blocks)
            for ratio, found in blocks["pump_charge"].items():
                if ratio != "vctrl":
                    found["width"] = [width] * len(found["width"])
            status, figures, error = run_model(blocks, "step")
            self.assertEqual(status, 0, error)
            settled[width] = figures["static_phase_ps"]
        self.assertTrue(95 < settled[-50e-12] - settled[50e-12] < 105, settled)

    def test_refuses_blocks_without_the_gear_end_run(self):
        blocks = copy.deepcopy(self.blocks)
        del blocks["gear_pulse"]
        status, _, error = run_model(blocks, "step")
        self.assertNotEqual(status, 0)
        self.assertIn("gear_pulse", error)

    def test_refuses_blocks_without_the_pump_charge(self):
        blocks = copy.deepcopy(self.blocks)
        del blocks["pump_charge"]
        status, _, error = run_model(blocks, "step")
        self.assertNotEqual(status, 0)
        self.assertIn("pump_charge", error)


if __name__ == "__main__":
    unittest.main()
