import unittest

import numpy as np

from tests.context import CASES
import edges


class Crossings(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-9, 20001)
        self.wave = 0.9 + 0.5 * np.sin(2 * np.pi * 1.2e9 * self.time - np.pi / 2)

    def test_rise_and_fall_of_a_sine(self):
        rises = edges.crossings(self.time, self.wave, 0.9, "rise")
        falls = edges.crossings(self.time, self.wave, 0.9, "fall")
        period = 1 / 1.2e9
        self.assertAlmostEqual(rises[0] / period, 0.25, places=3)
        self.assertAlmostEqual(falls[0] / period, 0.75, places=3)

    def test_frequency(self):
        self.assertAlmostEqual(edges.frequency(self.time, self.wave, 0.9) / 1.2e9, 1.0, places=5)

    def test_unknown_direction_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.crossings(self.time, self.wave, 0.9, "up")

    def test_too_few_cycles_fail(self):
        with self.assertRaises(edges.MeasureError):
            edges.frequency(self.time[:2000], self.wave[:2000], 0.9)


class Cycles(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 10e-9, 20001)
        self.wave = 0.9 + 0.5 * np.sin(2 * np.pi * 1.2e9 * self.time - np.pi / 2)

    def test_one_cycle_from_a_rising_crossing(self):
        period = 1 / 1.2e9
        first, last = edges.whole_cycles(self.time, self.wave, 0.9, 0.1 * period, 1)
        self.assertAlmostEqual(first / period, 0.25, places=3)
        self.assertAlmostEqual((last - first) / period, 1.0, places=4)

    def test_falling_crossing_when_it_comes_first(self):
        period = 1 / 1.2e9
        first, last = edges.whole_cycles(self.time, self.wave, 0.9, 0.5 * period, 3)
        self.assertAlmostEqual(first / period, 0.75, places=3)
        self.assertAlmostEqual((last - first) / period, 3.0, places=4)

    def test_run_too_short(self):
        self.assertIsNone(edges.whole_cycles(self.time, self.wave, 0.9, 9e-9, 1))

    def test_garbled_input_fails(self):
        wave = self.wave.copy()
        wave[100] = np.nan
        with self.assertRaises(edges.MeasureError):
            edges.whole_cycles(self.time, wave, 0.9, 0.0, 1)
        with self.assertRaises(edges.MeasureError):
            edges.whole_cycles(self.time[::-1], self.wave, 0.9, 0.0, 1)
        with self.assertRaises(edges.MeasureError):
            edges.whole_cycles(self.time, self.wave, 0.9, 0.0, 0)


class Pulses(unittest.TestCase):
    def test_centre_and_width(self):
        time = np.linspace(0, 20e-9, 40001)
        wave = np.where(((time - 1e-9) % 5e-9) < 300e-12, 1.8, 0.0)
        centres, widths = edges.pulse_centres(time, wave, 0.9)
        self.assertAlmostEqual(centres[0] * 1e9, 1.15, places=2)
        self.assertAlmostEqual(widths[1] * 1e12, 300, delta=2)
        self.assertEqual(centres.size, 4)


class Offsets(unittest.TestCase):
    def test_wrap(self):
        self.assertAlmostEqual(float(edges.wrap(0.7, 1.0)), -0.3)
        self.assertAlmostEqual(float(edges.wrap(-0.2, 1.0)), -0.2)

    def test_nearest_offsets_keep_their_sign(self):
        marks = np.array([10.0, 20.0])
        late = edges.nearest_offsets(np.array([10.3, 20.3]), marks, 5.0)
        early = edges.nearest_offsets(np.array([9.6, 19.6]), marks, 5.0)
        self.assertTrue(np.allclose(late, 0.3))
        self.assertTrue(np.allclose(early, -0.4))


class Files(unittest.TestCase):
    def test_reads_wrdata(self):
        time, signals = edges.load(CASES / "wrdata_two.txt", ["a", "b"])
        self.assertEqual(time.size, 3)
        self.assertAlmostEqual(signals["b"][2], 0.5)

    def test_garbled_file_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.load(CASES / "wrdata_garbled.txt", ["a", "b"])

    def test_missing_file_fails(self):
        with self.assertRaises(edges.MeasureError):
            edges.load(CASES / "no_such_file.txt", ["a"])


if __name__ == "__main__":
    unittest.main()
