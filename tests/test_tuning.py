import unittest

import numpy as np

from tests.context import CASES
import edges
import tuning

TARGETS = (600e6, 800e6, 1000e6, 1200e6)


class KnownTable(unittest.TestCase):
    def setUp(self):
        self.low, self.high = tuning.load(CASES / "ring_bands_known.txt")

    def test_coverage(self):
        self.assertEqual(tuning.uncovered(self.low, self.high, TARGETS), [600e6])

    def test_overlaps(self):
        self.assertTrue(np.allclose(tuning.overlaps_pct(self.low, self.high), [250 / 3, 50, 80]))

    def test_largest_step(self):
        steps = tuning.steps_pct(self.low, self.high)
        self.assertAlmostEqual(steps.max(), 100 * 250 / 700)
        self.assertAlmostEqual(steps[0, 0], 4.0)


class Orders(unittest.TestCase):
    def test_vctrl_columns_in_either_order(self):
        low, high = [1.3e9, 1.25e9], [1.0e9, 0.95e9]
        self.assertTrue(np.allclose(tuning.overlaps_pct(low, high), tuning.overlaps_pct(high, low)))
        self.assertEqual(tuning.uncovered(high, low, [1.27e9, 0.97e9]), [])

    def test_largest_step_first_or_last(self):
        falling = [1.0e9, 0.9e9, 0.89e9]
        rising = falling[::-1]
        for column in (falling, rising):
            self.assertAlmostEqual(tuning.steps_pct(column, column).max(), 100 * 0.1 / 0.9)

    def test_largest_step_in_either_row(self):
        quiet, loud = [1.0e9, 0.98e9], [1.0e9, 0.8e9]
        self.assertAlmostEqual(tuning.steps_pct(quiet, loud).max(), 25.0)
        self.assertAlmostEqual(tuning.steps_pct(loud, quiet).max(), 25.0)

    def test_disjoint_bands_share_nothing(self):
        self.assertEqual(tuning.overlaps_pct([2.0e9, 1.0e9], [1.5e9, 0.5e9]).tolist(), [0.0])

    def test_edge_of_a_band_counts_as_covered(self):
        self.assertEqual(tuning.uncovered([1.2e9, 1.1e9], [1.0e9, 0.9e9], [1.2e9, 0.9e9]), [])


class BadInput(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(edges.MeasureError):
            tuning.load(CASES / "no_such_file.txt")

    def test_garbled_file_fails(self):
        with self.assertRaises(edges.MeasureError):
            tuning.load(CASES / "ring_bands_garbled.txt")

    def test_bands_out_of_order_fail(self):
        with self.assertRaises(edges.MeasureError):
            tuning.load(CASES / "ring_bands_unordered.txt")

    def test_band_that_stopped_fails(self):
        with self.assertRaises(edges.MeasureError):
            tuning.load(CASES / "ring_bands_stopped.txt")

    def test_band_that_does_not_tune_fails(self):
        with self.assertRaises(edges.MeasureError):
            tuning.overlaps_pct([1.0e9, 0.9e9], [1.0e9, 0.8e9])

    def test_single_band_fails(self):
        with self.assertRaises(edges.MeasureError):
            tuning.steps_pct([1.0e9], [0.9e9])


if __name__ == "__main__":
    unittest.main()


class Vmid(unittest.TestCase):
    def test_outputs_within_three_percent(self):
        vmid = [1.25e9, 1.18e9, 1.03e9, 0.85e9, 0.61e9]
        self.assertEqual(tuning.unreached(vmid, TARGETS, 0.03), [800e6])

    def test_tolerance_is_a_fraction_of_the_target(self):
        self.assertEqual(tuning.unreached([1.235e9], [1.2e9], 0.03), [])
        self.assertEqual(tuning.unreached([1.237e9], [1.2e9], 0.03), [1.2e9])
        self.assertEqual(tuning.unreached([0.582e9], [0.6e9], 0.03), [])
        self.assertEqual(tuning.unreached([0.58e9], [0.6e9], 0.03), [0.6e9])

    def test_step_near_the_target_only(self):
        falling = [1.40e9, 1.30e9, 1.24e9, 1.20e9, 1.17e9, 1.10e9, 0.90e9, 0.80e9]
        self.assertAlmostEqual(tuning.step_near(falling, 1.2e9, 0.10), 100 * 0.2 / 0.9)
        self.assertAlmostEqual(tuning.step_near(falling[:6], 1.2e9, 0.10), 100 * 0.1 / 1.3)
        self.assertAlmostEqual(tuning.step_near(falling[::-1], 1.2e9, 0.10), 100 * 0.2 / 0.9)

    def test_no_band_near_the_target_fails(self):
        with self.assertRaises(edges.MeasureError):
            tuning.step_near([2.0e9, 1.8e9, 1.6e9], 1.2e9, 0.10)

    def test_garbled_frequencies_fail(self):
        with self.assertRaises(edges.MeasureError):
            tuning.unreached([1.2e9, float("nan")], TARGETS, 0.03)
        with self.assertRaises(edges.MeasureError):
            tuning.unreached([], TARGETS, 0.03)
        with self.assertRaises(edges.MeasureError):
            tuning.step_near([1.2e9, 0.0], 1.2e9, 0.10)
