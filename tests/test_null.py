import unittest

import numpy as np

from tests.context import CASES
import edges
import null


class Averages(unittest.TestCase):
    def setUp(self):
        self.time, signals = edges.load(CASES / "null_current.txt", ["current"])
        self.current = signals["current"]

    def test_mean_of_a_detector_like_wave(self):
        # 4 uA for 2 ns and -2 uA for 3 ns in every 5 ns
        value = null.period_average(self.time, self.current, 10e-9, 40e-9, 3)
        self.assertAlmostEqual(value * 1e6, 0.4, places=3)

    def test_window_position_does_not_matter_over_whole_periods(self):
        early = null.period_average(self.time, self.current, 10e-9, 31.7e-9, 2)
        late = null.period_average(self.time, self.current, 10e-9, 37.3e-9, 2)
        self.assertAlmostEqual(early * 1e6, 0.4, places=3)
        self.assertAlmostEqual(late * 1e6, 0.4, places=3)

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.period_average(self.time, self.current, 10e-9, 40e-9, 5)

    def test_broken_period_count_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.period_average(self.time, self.current, 10e-9, 40e-9, 1.5)

    def test_garbled_file_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.load(CASES / "null_garbled.txt", ["current"])

    def test_missing_file_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.load(CASES / "null_missing.txt", ["current"])

    def test_sample_that_is_not_finite_fails(self):
        current = self.current.copy()
        current[100] = np.nan
        with self.assertRaises(edges.MeasureError):
            null.period_average(self.time, current, 10e-9, 40e-9, 2)


class Offsets(unittest.TestCase):
    def signals(self, shift):
        time = np.arange(0, 30e-9, 2e-12)
        centres = 1.15e-9 + 5e-9 * np.arange(6)
        distance = np.min(np.abs(time[:, None] - centres[None, :]), axis=1)
        pulse = 1.8 * np.clip((170e-12 - distance) / 40e-12, 0, 1)
        ring = 0.4 * np.sin(2 * np.pi * 1.2e9 * (time - 1.15e-9 - shift))
        return time, pulse, ring

    def test_late_crossing_is_positive(self):
        time, pulse, ring = self.signals(30e-12)
        value = null.crossing_offset(time, pulse, 0.9, ring, 1 / 1.2e9, 3e-9, 28e-9)
        self.assertAlmostEqual(value * 1e12, 30, delta=0.5)

    def test_early_crossing_is_negative(self):
        time, pulse, ring = self.signals(-45e-12)
        value = null.crossing_offset(time, pulse, 0.9, ring, 1 / 1.2e9, 3e-9, 28e-9)
        self.assertAlmostEqual(value * 1e12, -45, delta=0.5)

    def test_no_pulse_in_the_window_fails(self):
        time, pulse, ring = self.signals(0.0)
        with self.assertRaises(edges.MeasureError):
            null.crossing_offset(time, pulse, 0.9, ring, 1 / 1.2e9, 27.5e-9, 28e-9)

    def test_stand_in_off_frequency_fails(self):
        time, pulse, _ = self.signals(0.0)
        ring = 0.4 * np.sin(2 * np.pi * 1.3e9 * (time - 1.15e-9))
        with self.assertRaises(edges.MeasureError):
            null.crossing_offset(time, pulse, 0.9, ring, 1 / 1.2e9, 3e-9, 28e-9)


class Skews(unittest.TestCase):
    def inputs(self, lag):
        time = np.arange(0, 50e-9, 5e-12)
        reference = 1.8 * np.clip(((time - 1e-9) % 10e-9 < 5e-9) * 1.0, 0, 1)
        divided = 1.8 * np.clip(((time - 1e-9 - lag) % 10e-9 < 5e-9) * 1.0, 0, 1)
        return time, reference, divided

    def test_quadrature_is_zero(self):
        time, reference, divided = self.inputs(2.5e-9)
        value = null.input_skew(time, reference, divided, 0.9, 10e-9, 10e-9, 48e-9)
        self.assertAlmostEqual(value * 1e12, 0, delta=5)

    def test_late_and_early_divided_edges(self):
        time, reference, divided = self.inputs(2.58e-9)
        self.assertAlmostEqual(null.input_skew(time, reference, divided, 0.9, 10e-9, 10e-9, 48e-9) * 1e12, 80, delta=5)
        time, reference, divided = self.inputs(2.46e-9)
        self.assertAlmostEqual(null.input_skew(time, reference, divided, 0.9, 10e-9, 10e-9, 48e-9) * 1e12, -40, delta=5)

    def test_still_inputs_fail(self):
        time, reference, _ = self.inputs(2.5e-9)
        with self.assertRaises(edges.MeasureError):
            null.input_skew(time, reference, np.zeros_like(time), 0.9, 10e-9, 10e-9, 48e-9)

    def test_duty_error_counts_half(self):
        # divided rises in quadrature but falls 80 ps late: the XOR average moves by 40 ps
        time = np.arange(0, 50e-9, 2e-12)
        reference = 1.8 * (((time - 1e-9) % 10e-9) < 5e-9)
        divided = 1.8 * (((time - 3.5e-9) % 10e-9) < 5.08e-9)
        value = null.input_skew(time, reference, divided, 0.9, 10e-9, 10e-9, 48e-9)
        self.assertAlmostEqual(value * 1e12, 40, delta=3)

    def test_pair_crossings(self):
        # a complement 60 ps late moves the pair's crossings by 30 ps, so divided looks 30 ps early
        time = np.arange(0, 50e-9, 2e-12)
        reference = self.edge(time, 1e-9) - self.edge(time, 1e-9 + 60e-12, invert=True)
        divided = self.edge(time, 3.5e-9) - self.edge(time, 3.5e-9, invert=True)
        value = null.input_skew(time, reference, divided, 0.0, 10e-9, 10e-9, 48e-9)
        self.assertAlmostEqual(value * 1e12, -30, delta=3)

    @staticmethod
    def edge(time, first, invert=False):
        phase = (time - first) % 10e-9
        ramp = np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 5e-9) / 100e-12, 0, 1)
        return 1.8 * (1 - ramp if invert else ramp)


class Delays(unittest.TestCase):
    def setUp(self):
        self.time = np.arange(0, 40e-9, 2e-12)
        self.marks = 1e-9 + 5e-9 * np.arange(8)
        # rising 300 ps after the marks at 1, 11, 21 ns and falling 340 ps after those at 6, 16, 26 ns
        self.signal = 1.8 * (((self.time - 1.3e-9) % 10e-9) < 5.04e-9)

    def test_rise_and_fall_weighted_equally(self):
        value = null.delay_after(self.time, self.signal, 0.9, self.marks, 10e-9, 38e-9)
        self.assertAlmostEqual(value * 1e12, 320, delta=3)

    def test_marks_after_the_crossings_fail(self):
        with self.assertRaises(edges.MeasureError):
            null.delay_after(self.time, self.signal, 0.9, self.marks + 30e-9, 10e-9, 38e-9)

    def test_no_crossing_in_the_window_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.delay_after(self.time, np.zeros_like(self.time), 0.9, self.marks, 10e-9, 38e-9)


class Nulls(unittest.TestCase):
    def test_positive_current_puts_the_null_later(self):
        # 0.1 uA out at +10 ps with 3.6 uA/ns: the current reaches zero 27.8 ps later
        value = null.null_offset(10e-12, 0.1e-6, 3.6e3)
        self.assertAlmostEqual(value * 1e12, 37.78, places=1)

    def test_negative_current_puts_the_null_earlier(self):
        value = null.null_offset(10e-12, -0.1e-6, 3.6e3)
        self.assertAlmostEqual(value * 1e12, -17.78, places=1)

    def test_slope_that_is_not_positive_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.null_offset(0.0, 0.1e-6, -3.6e3)

    def test_missing_current_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.null_offset(0.0, float("nan"), 3.6e3)

    def test_slope_of_a_9_ua_detector(self):
        value = null.xor_slope(9e-6, -9e-6, 10e-9)
        self.assertAlmostEqual(value * 1e-3, 3.6, places=6)

    def test_swapped_sign_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.xor_slope(-9e-6, 9e-6, 10e-9)


class Worst(unittest.TestCase):
    def test_largest_magnitude_in_either_order(self):
        self.assertEqual(null.worst({"a": 2.0, "b": -5.0}), ("b", -5.0))
        self.assertEqual(null.worst({"b": -5.0, "a": 2.0}), ("b", -5.0))
        self.assertEqual(null.worst({"a": 7.0, "b": -5.0}), ("a", 7.0))
        self.assertEqual(null.worst({"b": -5.0, "a": 7.0}), ("a", 7.0))

    def test_empty_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.worst({})

    def test_missing_value_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.worst({"a": 1.0, "b": None})


if __name__ == "__main__":
    unittest.main()
