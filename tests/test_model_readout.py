import math
import re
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
        self.assertAlmostEqual(bandwidth, 1.82531, places=4)
        self.assertAlmostEqual(margin, 82.907, places=2)
        self.assertEqual(len(results["settle"]), 19)
        self.assertEqual(len(results["supply"]), 8)

    def test_drift_cases_keep_their_own_changes(self):
        results = readout.parse(self.text)
        self.assertEqual([(value, locked) for value, locked, _, _ in results["drift"]], [(0.05, 1), (-0.2, 0)])
        for _, _, _, changes in results["drift"]:
            self.assertEqual([(start, end) for start, end, *_ in changes], [(600, 1200), (1200, 600)])

    def test_drift_case_without_its_changes_fails(self):
        lines = self.text.splitlines()
        last = max(index for index, line in enumerate(lines) if line.startswith("SETTLE"))
        with self.assertRaises(MeasureError):
            readout.parse("\n".join(lines[:last] + lines[last + 1:]))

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
            readout.parse(re.sub(r"error_ps \S+", "error_ps nan", self.text, count=1))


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
        # the typed set's mean pull 6 pi 0.03 is split 1 to 1.5 between rising- and falling-edge
        # pulses, and the first pulse after the step is a rising-edge one
        self.assertAlmostEqual(errors[0] * 1e12, -100 * math.exp(-0.8 * 6 * math.pi * 0.03), delta=1.0)
        self.assertAlmostEqual(errors[1] / errors[0], math.exp(-1.2 * 6 * math.pi * 0.03), delta=0.02)
        self.assertAlmostEqual(readout.recovery(errors), 0.52, delta=0.02)

    def test_step_starting_on_a_falling_edge_fails(self):
        text = (CASES / "model_step_output.txt").read_text()
        swapped = text.replace("edge rise", "edge was_rise").replace("edge fall", "edge rise").replace("edge was_rise", "edge fall")
        with self.assertRaises(MeasureError):
            readout.parse(swapped, "step")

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


class Frequency(unittest.TestCase):
    period = 5e-9

    def track(self, peak, rise, constant, count=400):
        """Errors that rise towards peak by rise a pulse, then fall with a time constant."""
        times = np.arange(count) * self.period
        return peak * (1 - rise ** (np.arange(count) + 1)) * np.exp(-times / constant)

    def test_time_constant_is_recovered(self):
        errors = -60e-12 * np.exp(-np.arange(200) * self.period / 150e-9)
        self.assertAlmostEqual(readout.decay(errors, self.period) / 150e-9, 1.0, places=3)

    def test_decay_towards_a_final_value(self):
        times = np.arange(200) * self.period
        errors = -10e-12 + 50e-12 * np.exp(-times / 150e-9)
        self.assertAlmostEqual(readout.decay(errors, self.period, -10e-12) / 150e-9, 1.0, places=3)
        self.assertLess(readout.decay(errors, self.period) / 150e-9, 0.9)

    def test_error_that_never_falls_fails(self):
        with self.assertRaises(MeasureError):
            readout.decay(np.full(50, 40e-12), self.period)
        with self.assertRaises(MeasureError):
            readout.decay(np.array([1.0, float("nan"), 0.1]), self.period)

    def test_equal_tracks_agree(self):
        track = self.track(50e-12, 0.6, 120e-9)
        error, sides = readout.frequency_agreement(track, track, 8, self.period)
        self.assertAlmostEqual(error, 0.0)
        self.assertAlmostEqual(sides["model"]["decay"], sides["transistors"]["decay"])

    def test_slower_loop_shows_both_ways(self):
        slow, fast = self.track(50e-12, 0.6, 240e-9), self.track(50e-12, 0.6, 120e-9)
        forward, sides = readout.frequency_agreement(slow, fast, 8, self.period)
        self.assertGreater(sides["model"]["decay"], 1.8 * sides["transistors"]["decay"])
        self.assertGreater(forward, 80)
        backward, _ = readout.frequency_agreement(fast, slow, 8, self.period)
        self.assertGreater(backward, 40)
        self.assertLess(backward, forward)

    def test_opposite_sign_shows(self):
        track = self.track(50e-12, 0.6, 120e-9)
        error, _ = readout.frequency_agreement(-track, track, 8, self.period)
        self.assertAlmostEqual(error, 200.0)

    def test_short_track_fails(self):
        with self.assertRaises(MeasureError):
            readout.frequency_agreement(np.ones(4), np.ones(4), 8, self.period)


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
        # pulses from a quarter reference period before the moved edge's pulse on are after the step
        return agreement.transistor_errors(stepped, plain, self.period, self.step_time + 2.5e-9, 0.0, 1.8)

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


class FrequencyEdges(unittest.TestCase):
    def test_rate_changes_after_the_given_edge(self):
        import agreement
        times = agreement.frequency_edges(10e-9, 5, 60e-9, 0.005)
        spacing = np.diff(times)
        self.assertTrue(np.allclose(spacing[:5], 5e-9))
        self.assertTrue(np.allclose(spacing[5:], 5e-9 / 1.005))
        self.assertGreaterEqual(times[-1], 60e-9)
        slower = agreement.frequency_edges(10e-9, 5, 60e-9, -0.005)
        self.assertTrue(np.allclose(np.diff(slower)[5:], 5e-9 / 0.995))
