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


class Bands(unittest.TestCase):
    @staticmethod
    def ring(code):
        # 1/f rises 2.5 % of band 0's period a code: band 0 at 1725 MHz, band 16 near 1232 MHz
        return 1725e6 / (1 + 0.025 * code)

    def test_one_band_uses_the_ratio(self):
        self.assertEqual(null.next_band({12: self.ring(12)}, self.ring(17), 64), 17)

    def test_two_bands_set_the_slope_in_either_order(self):
        measured = {4: self.ring(4), 30: self.ring(30)}
        self.assertEqual(null.next_band(measured, self.ring(21), 64), 21)
        self.assertEqual(null.next_band(dict(reversed(list(measured.items()))), self.ring(21), 64), 21)

    def test_a_wrong_ratio_is_overruled_by_a_second_band(self):
        measured = {10: self.ring(10), 14: self.ring(14)}
        self.assertEqual(null.next_band(measured, self.ring(25), 64, ratio=0.05), 25)

    def test_code_is_clipped_to_the_bank(self):
        self.assertEqual(null.next_band({12: self.ring(12)}, 400e6, 64), 63)
        self.assertEqual(null.next_band({12: self.ring(12)}, 3e9, 64), 0)

    def test_bands_faster_with_the_code_fail(self):
        with self.assertRaises(edges.MeasureError):
            null.next_band({4: 1.2e9, 8: 1.3e9}, 1.25e9, 64)

    def test_missing_or_garbled_frequency_fails(self):
        for measured in ({}, {3: float("nan")}, {3: -1e9}, {3: None}):
            with self.subTest(measured), self.assertRaises(edges.MeasureError):
                null.next_band(measured, 1.2e9, 64)


class Crossings(unittest.TestCase):
    def test_identical_runs_match(self):
        run = 0.4e-9 + 833e-12 * np.arange(30)
        self.assertLess(null.crossing_match(run, run.copy(), 2e-9), 1e-15)

    def test_a_shifted_run_shows_its_shift(self):
        run = 0.4e-9 + 833e-12 * np.arange(30)
        self.assertAlmostEqual(null.crossing_match(run + 3e-12, run, 2e-9) * 1e12, 3, places=6)
        self.assertAlmostEqual(null.crossing_match(run, run + 3e-12, 2e-9) * 1e12, 3, places=6)

    def test_no_crossing_before_the_time_fails(self):
        with self.assertRaises(edges.MeasureError):
            null.crossing_match(np.array([3e-9, 4e-9]), np.array([3e-9]), 2e-9)


class Edges(unittest.TestCase):
    @staticmethod
    def clock(rise, fall):
        time = np.arange(0, 40e-9, 1e-12)
        phase = (time - 1e-9) % 10e-9
        up = np.clip(phase / rise, 0, 1)
        down = np.clip((phase - 5e-9) / fall, 0, 1)
        return time, 1.8 * np.where(phase < 5e-9, up, 1 - down)

    def test_rise_and_fall_weighted_equally(self):
        # 10 to 90 % of a linear ramp is 0.8 of it: 80 and 120 ps ramps give 64 and 96 ps
        time, signal = self.clock(80e-12, 120e-12)
        self.assertAlmostEqual(null.edge_time(time, signal, 0.18, 1.62, 5e-9, 35e-9) * 1e12, 80, delta=0.5)
        time, signal = self.clock(120e-12, 80e-12)
        self.assertAlmostEqual(null.edge_time(time, signal, 0.18, 1.62, 5e-9, 35e-9) * 1e12, 80, delta=0.5)

    def test_a_slower_clock_reads_slower(self):
        time, signal = self.clock(200e-12, 200e-12)
        self.assertAlmostEqual(null.edge_time(time, signal, 0.18, 1.62, 5e-9, 35e-9) * 1e12, 160, delta=0.5)

    def test_levels_swapped_or_no_edge_fail(self):
        time, signal = self.clock(80e-12, 80e-12)
        with self.assertRaises(edges.MeasureError):
            null.edge_time(time, signal, 1.62, 0.18, 5e-9, 35e-9)
        with self.assertRaises(edges.MeasureError):
            null.edge_time(time, np.full_like(time, 0.9), 0.18, 1.62, 5e-9, 35e-9)


class Triggered(unittest.TestCase):
    ring = 833e-12

    def edges(self, to_clock, to_output):
        sources = 0.1e-9 + self.ring * np.arange(30)
        clocks = sources + to_clock
        found = clocks[[7, 13, 19]] + to_output
        return found, clocks, sources

    def test_delay_through_the_clock(self):
        found, clocks, sources = self.edges(260e-12, 340e-12)
        self.assertAlmostEqual(null.triggered_delay(found, clocks, sources) * 1e12, 600, delta=0.01)

    def test_delay_longer_than_a_ring_period(self):
        # the latest source edge before each output would give 1000 - 833 ps
        found, clocks, sources = self.edges(450e-12, 550e-12)
        self.assertAlmostEqual(null.triggered_delay(found, clocks, sources) * 1e12, 1000, delta=0.01)

    def test_a_late_clock_reads_late(self):
        early = null.triggered_delay(*self.edges(200e-12, 300e-12))
        late = null.triggered_delay(*self.edges(400e-12, 300e-12))
        self.assertAlmostEqual((late - early) * 1e12, 200, delta=0.01)

    def test_missing_or_early_edges_fail(self):
        found, clocks, sources = self.edges(260e-12, 340e-12)
        for arguments in ((found, clocks[:0], sources), (found[:0], clocks, sources), (found, clocks, sources[:0]),
                          (found, clocks[10:], sources), (found, clocks, sources[10:]),
                          (np.append(found, np.nan), clocks, sources)):
            with self.subTest(arguments), self.assertRaises(edges.MeasureError):
                null.triggered_delay(*arguments)



class Periods(unittest.TestCase):
    reference = 0.3e-9 + 833e-12 * np.arange(20)

    def test_a_faster_run_reads_negative(self):
        run = 0.3e-9 + 831.334e-12 * np.arange(20)
        self.assertAlmostEqual(null.period_match(run, self.reference, 6) * 1e6, -2000, delta=1)
        self.assertAlmostEqual(null.period_match(self.reference, run, 6) * 1e6, 2004, delta=1)

    def test_only_the_last_cycles_count(self):
        run = self.reference.copy()
        run[:10] += 5e-12 * np.arange(10)
        run[10:] += 45e-12
        self.assertAlmostEqual(null.period_match(run, self.reference, 6), 0, places=9)

    def test_too_few_or_garbled_crossings_fail(self):
        for run, reference in ((self.reference[:5], self.reference), (self.reference, self.reference[:10]),
                               (np.append(self.reference[:10], np.nan), self.reference)):
            with self.subTest(run.size), self.assertRaises(edges.MeasureError):
                null.period_match(run, reference, 6)

if __name__ == "__main__":
    unittest.main()
