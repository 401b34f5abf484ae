import unittest

import numpy as np

from tests.context import CASES
import adler_terms
from edges import MeasureError

OUTPUT = 1.2e9
PULSE_PERIOD = 5e-9


def pulse_train(height, width, stop, resolution=0.1e-12, delay=1e-9):
    """Rectangular pulses every 5 ns, the first at delay, sampled finely."""
    time = np.arange(0, stop, resolution)
    phase = (time - delay) % PULSE_PERIOD
    return time, np.where((time >= delay) & (phase < width), height, 0.0)


class Fourier(unittest.TestCase):
    def test_pulse_train_component(self):
        height, width = 300e-6, 300e-12
        time, current = pulse_train(height, width, 22e-9)
        found = adler_terms.fourier(time, current, OUTPUT, 1e-9, 21e-9)
        expected = 2 * height / (np.pi * OUTPUT * PULSE_PERIOD) * abs(np.sin(np.pi * OUTPUT * width))
        self.assertAlmostEqual(abs(found) / expected, 1, delta=2e-3)

    def test_wider_pulse_gives_its_own_component(self):
        time, narrow = pulse_train(1.0, 200e-12, 12e-9)
        _, wide = pulse_train(1.0, 400e-12, 12e-9)
        ratio = abs(adler_terms.fourier(time, wide, OUTPUT, 1e-9, 11e-9)) / \
            abs(adler_terms.fourier(time, narrow, OUTPUT, 1e-9, 11e-9))
        self.assertAlmostEqual(ratio, np.sin(np.pi * 0.48) / np.sin(np.pi * 0.24), delta=2e-3)

    def test_cosine_amplitude_and_phase(self):
        time = np.linspace(0, 10e-9, 20001)
        signal = 2e-5 * np.cos(2 * np.pi * OUTPUT * time + 0.5) + 1e-5
        found = adler_terms.fourier(time, signal, OUTPUT, 0, 5e-9)
        self.assertAlmostEqual(abs(found), 2e-5, delta=1e-8)
        self.assertAlmostEqual(np.angle(found), 0.5, delta=1e-3)

    def test_window_of_part_cycles_fails(self):
        time, current = pulse_train(1.0, 300e-12, 12e-9)
        with self.assertRaises(MeasureError):
            adler_terms.fourier(time, current, OUTPUT, 1e-9, 10.9e-9)

    def test_window_outside_data_fails(self):
        time, current = pulse_train(1.0, 300e-12, 12e-9)
        with self.assertRaises(MeasureError):
            adler_terms.fourier(time, current, OUTPUT, 5e-9, 15e-9)

    def test_garbled_samples_fail(self):
        time, current = pulse_train(1.0, 300e-12, 12e-9, resolution=1e-12)
        current[500] = np.nan
        with self.assertRaises(MeasureError):
            adler_terms.fourier(time, current, OUTPUT, 1e-9, 11e-9)
        with self.assertRaises(MeasureError):
            adler_terms.fourier(time[::-1], current, OUTPUT, 1e-9, 11e-9)


class Referred(unittest.TestCase):
    def test_minor_sink_one_stage_later(self):
        self.assertAlmostEqual(adler_terms.referred(3.0, 1.0), np.sqrt(13), places=9)
        self.assertAlmostEqual(adler_terms.referred(3.0, 0.0), 3.0, places=9)


class Stage(unittest.TestCase):
    def test_gain_from_sweep_file(self):
        swept, difference = adler_terms.read_sweep(CASES / "adler_gain_sweep.txt")
        self.assertAlmostEqual(adler_terms.stage_gain(swept, difference), 5.0, places=6)

    def test_gain_at_zero_despite_curvature(self):
        x = np.linspace(-0.02, 0.02, 21)
        self.assertAlmostEqual(adler_terms.stage_gain(x, -3 * x + 40 * x ** 2 - 5 * x ** 3), 3.0, places=3)

    def test_stage_that_does_not_invert_fails(self):
        x = np.linspace(-0.02, 0.02, 21)
        with self.assertRaises(MeasureError):
            adler_terms.stage_gain(x, 5 * x)

    def test_resistance_is_half_the_difference_slope(self):
        current = np.linspace(-4e-6, 4e-6, 17)
        self.assertAlmostEqual(adler_terms.stage_resistance(current, 2 * 2500 * current + 0.01), 2500, places=3)

    def test_current_of_the_wrong_sign_fails(self):
        current = np.linspace(-4e-6, 4e-6, 17)
        with self.assertRaises(MeasureError):
            adler_terms.stage_resistance(current, -5000 * current)

    def test_sweep_that_misses_the_operating_point_fails(self):
        x = np.linspace(0.01, 0.03, 11)
        with self.assertRaises(MeasureError):
            adler_terms.stage_gain(x, -5 * x)

    def test_garbled_or_missing_sweep_fails(self):
        with self.assertRaises(MeasureError):
            adler_terms.read_sweep(CASES / "adler_gain_garbled.txt")
        with self.assertRaises(MeasureError):
            adler_terms.read_sweep(CASES / "adler_gain_missing.txt")


class Equation(unittest.TestCase):
    def test_known_range(self):
        self.assertAlmostEqual(adler_terms.lock_range(1.2e9, 2000, 30e-6, 2.0) / 1e6, 48.7656, places=3)

    def test_range_goes_as_one_over_gain(self):
        self.assertAlmostEqual(adler_terms.lock_range(1e9, 1000, 1e-5, 2.0) / adler_terms.lock_range(1e9, 1000, 1e-5, 4.0), 2.0)

    def test_term_that_is_not_positive_fails(self):
        for terms in ((1.2e9, 2000, 0.0, 2.0), (1.2e9, -2000, 3e-5, 2.0), (1.2e9, 2000, 3e-5, float("nan"))):
            with self.assertRaises(MeasureError):
                adler_terms.lock_range(*terms)

    def test_unknown_corner_fails(self):
        with self.assertRaises(MeasureError):
            adler_terms.settings("nokit_corner")


if __name__ == "__main__":
    unittest.main()
