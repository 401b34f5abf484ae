import math
import unittest

import numpy as np

from tests.context import CASES, ROOT
import sys
sys.path.insert(0, str(ROOT / "model"))
import readout
from edges import MeasureError


class Bench(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "model_bench_output.txt").read_text()

    def test_every_ratio_and_change(self):
        results = readout.parse(self.text)
        self.assertEqual(sorted(results["bandwidth"]), [600, 800, 1000, 1200])
        bandwidth, margin = results["bandwidth"][1200]
        self.assertAlmostEqual(bandwidth, 1.82040, places=4)
        self.assertAlmostEqual(margin, 82.865, places=2)
        self.assertEqual(len(results["settle"]), 19)
        self.assertEqual(len(results["supply"]), 8)

    def test_run_without_done_fails(self):
        with self.assertRaises(MeasureError):
            readout.parse(self.text.replace("DONE", ""))

    def test_unknown_line_fails(self):
        with self.assertRaises(MeasureError):
            readout.parse(self.text + "\nBANDWIDTH 1200 bandwidth_mhz oops\n")

    def test_missing_ratio_fails(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("BANDWIDTH 600"))
        with self.assertRaises(MeasureError):
            readout.parse(text)

    def test_missing_change_fails(self):
        text = "\n".join(line for line in self.text.splitlines() if not line.startswith("SETTLE 600 800"))
        with self.assertRaises(MeasureError):
            readout.parse(text)

    def test_not_a_number_fails(self):
        with self.assertRaises(MeasureError):
            readout.parse(self.text.replace("error_ps 0.0000", "error_ps nan"))


class Figures(unittest.TestCase):
    def test_slipped_change_is_unsettled(self):
        settle = [(600, 800, 0.0, 30, 1.0, 0.0, 0), (800, 600, 0.0, 50, 0.0, 0.0, 1)]
        forward, backward = readout.settle_errors(settle), readout.settle_errors(settle[::-1])
        self.assertEqual(forward[0], 1.0)
        self.assertTrue(math.isnan(forward[1]))
        self.assertTrue(math.isnan(backward[0]))
        self.assertEqual(backward[1], 1.0)

    def test_one_lost_lock_fails_the_supply_step(self):
        held, lost = (1200, 20.0, 1, 40.0), (600, -20.0, 0, 900.0)
        self.assertEqual(readout.supply_locked([held, lost]), 0)
        self.assertEqual(readout.supply_locked([lost, held]), 0)
        self.assertEqual(readout.supply_locked([held, held]), 1)


class Step(unittest.TestCase):
    def test_step_case(self):
        results = readout.parse((CASES / "model_step_output.txt").read_text(), "step")
        offsets, first = results["step"]
        self.assertEqual(first, 20)
        errors = readout.step_errors(offsets, first, 4)
        # a pulse of the typed set leaves exp(-6 pi 0.03) of the error once it has acted in full
        self.assertAlmostEqual(errors[0] * 1e12, -56.8, delta=1.0)
        self.assertAlmostEqual(readout.recovery(errors), 0.55, delta=0.03)

    def test_errors_against_the_mean_before(self):
        offsets = np.array([40.0] + [2.0] * 4 + [-98.0, -48.0, -23.0])
        self.assertTrue(np.allclose(readout.step_errors(offsets, 5, 3), [-100, -50, -25]))

    def test_too_few_pulses_fail(self):
        with self.assertRaises(MeasureError):
            readout.step_errors(np.zeros(6), 5, 3)
        with self.assertRaises(MeasureError):
            readout.step_errors(np.zeros(12), 3, 3)

    def test_agreement_of_equal_tracks_is_zero(self):
        track = -100 * 0.5 ** np.arange(6)
        error, model, transistors = readout.agreement_pct(track, track, 4)
        self.assertAlmostEqual(error, 0.0)
        self.assertAlmostEqual(model, 0.5)

    def test_agreement_takes_the_worst_either_way(self):
        transistors = -100 * 0.5 ** np.arange(6)
        model = -100 * 0.6 ** np.arange(6)
        forward, _, _ = readout.agreement_pct(model, transistors, 4)
        self.assertAlmostEqual(forward, 100 * (0.6 ** 3 - 0.5 ** 3) / 0.5 ** 3, places=6)
        backward, _, _ = readout.agreement_pct(transistors, model, 4)
        self.assertAlmostEqual(backward, 100 * (0.6 ** 3 - 0.5 ** 3) / 0.6 ** 3, places=6)

    def test_a_factor_of_two_shows(self):
        transistors = -100 * 0.5 ** np.arange(6)
        error, _, _ = readout.agreement_pct(2 * transistors, transistors, 4)
        self.assertAlmostEqual(error, 100.0)

    def test_unordered_step_fails(self):
        text = "STEP pulse -2 offset_ps 1\nSTEP pulse 0 offset_ps 2\nDONE\n"
        with self.assertRaises(MeasureError):
            readout.parse(text, "step")


class Formula(unittest.TestCase):
    def test_architecture_example(self):
        parameters = dict(detector_current3=15e-6, reference_hz=1e8, c1=1e-12, c3=0.0)
        setting = dict(kv=-290e6, lock_range=30e6)
        self.assertAlmostEqual(readout.crossover(parameters, 1200, setting) / 1e6, 1.22, delta=0.01)


class TransistorTrack(unittest.TestCase):
    period, step_time = 1 / 600e6, 32e-9

    def write(self, path, moved, ring_shift=0.0, pulses=14):
        time = np.arange(0, 80e-9, 5e-12)
        ring = np.sin(2 * np.pi * (time - ring_shift) / self.period)
        centres = np.arange(1, pulses + 1) * 5e-9
        centres = np.where(centres > self.step_time, centres + moved, centres)
        pulse = np.zeros_like(time)
        for centre in centres:
            pulse[np.abs(time - centre) < 150e-12] = 1.8
        np.savetxt(path, np.column_stack([time, ring, time, -ring, time, pulse]))
        return path

    def errors(self, stepped, plain):
        import agreement
        return agreement.transistor_errors(stepped, plain, self.period, self.step_time, 1.8)

    def test_pulses_moved_later_read_as_an_early_ring(self):
        import tempfile
        from pathlib import Path
        with tempfile.TemporaryDirectory() as folder:
            stepped = self.write(Path(folder) / "step.txt", 100e-12)
            plain = self.write(Path(folder) / "plain.txt", 0.0)
            errors, _ = self.errors(stepped, plain)
            self.assertEqual(errors.size, 4)
            self.assertTrue(np.allclose(errors, -100e-12, atol=3e-12))
            swapped, _ = self.errors(plain, stepped)
            self.assertTrue(np.allclose(swapped, 100e-12, atol=3e-12))

    def test_runs_that_differ_before_the_step_fail(self):
        import tempfile
        from pathlib import Path
        with tempfile.TemporaryDirectory() as folder:
            stepped = self.write(Path(folder) / "step.txt", 100e-12)
            plain = self.write(Path(folder) / "plain.txt", 0.0, ring_shift=20e-12)
            with self.assertRaises(MeasureError):
                self.errors(stepped, plain)

    def test_short_run_fails(self):
        import tempfile
        from pathlib import Path
        with tempfile.TemporaryDirectory() as folder:
            stepped = self.write(Path(folder) / "step.txt", 100e-12, pulses=8)
            plain = self.write(Path(folder) / "plain.txt", 0.0, pulses=8)
            with self.assertRaises(MeasureError):
                self.errors(stepped, plain)

    def test_missing_run_fails(self):
        with self.assertRaises(MeasureError):
            self.errors(CASES / "no_such_step.txt", CASES / "no_such_plain.txt")
