import unittest

import numpy as np

from tests.context import CASES
import edges
import lockrange

RING = 1.2e9
PULSES = 200e6


def crossings(frequency, stop, slip_at=None):
    """Rising crossings of an oscillator; a slip loses one cycle at slip_at."""
    times = np.arange(0.1e-9, stop, 1 / frequency)
    if slip_at is not None:
        times = np.concatenate([times[times < slip_at], times[times >= slip_at][1:]])
    return times


def pulses(stop, rate=PULSES):
    return np.arange(1e-9, stop - 1e-9, 1 / rate)


class Phase(unittest.TestCase):
    def test_cycles_between_crossings(self):
        self.assertTrue(np.allclose(lockrange.cycles_at([0, 1e-9, 2e-9, 3e-9], [1.5e-9, 2.25e-9]), [1.5, 2.25]))

    def test_track_is_flat_at_the_harmonic(self):
        track = lockrange.phase_track(crossings(RING, 100e-9), pulses(100e-9), 6)
        self.assertLess(np.ptp(track), 1e-6)

    def test_track_slope_has_the_sign_of_the_error(self):
        fast = lockrange.phase_track(crossings(RING * 1.01, 100e-9), pulses(100e-9), 6)
        slow = lockrange.phase_track(crossings(RING * 0.99, 100e-9), pulses(100e-9), 6)
        self.assertAlmostEqual(fast[-1] - fast[0], 0.01 * RING * (pulses(100e-9)[-1] - 1e-9), places=2)
        self.assertLess(slow[-1] - slow[0], 0)


class Decision(unittest.TestCase):
    def test_harmonic_locks(self):
        self.assertTrue(lockrange.locked(crossings(RING, 320e-9), pulses(320e-9), 6, 100e-9, 200e-9)[0])

    def test_offset_of_either_sign_does_not_lock(self):
        for error in (1.005, 0.995):
            result, excursion = lockrange.locked(crossings(RING * error, 320e-9), pulses(320e-9), 6, 100e-9, 200e-9)
            self.assertFalse(result)
            self.assertAlmostEqual(excursion, 0.005 * RING * 200e-9, delta=0.1)

    def test_slip_in_the_window_breaks_lock(self):
        self.assertFalse(lockrange.locked(crossings(RING, 320e-9, slip_at=200e-9), pulses(320e-9), 6, 100e-9, 200e-9)[0])

    def test_slip_while_settling_is_allowed(self):
        self.assertTrue(lockrange.locked(crossings(RING, 320e-9, slip_at=50e-9), pulses(320e-9), 6, 100e-9, 200e-9)[0])

    def test_bounded_wobble_is_locked(self):
        base = crossings(RING, 320e-9)
        wobble = base + 0.2 / RING * np.sin(2 * np.pi * 7e6 * base)
        self.assertTrue(lockrange.locked(wobble, pulses(320e-9), 6, 100e-9, 200e-9)[0])


class Search(unittest.TestCase):
    def test_upper_edge(self):
        inside, outside = lockrange.edge(lambda offset: offset < 0.0237, 0.0, 0.06, 10)
        self.assertLessEqual(inside, 0.0237)
        self.assertGreater(outside, 0.0237)
        self.assertAlmostEqual(outside - inside, 0.06 / 1024)

    def test_lower_edge(self):
        inside, outside = lockrange.edge(lambda offset: offset > -0.0191, 0.0, -0.06, 10)
        self.assertGreaterEqual(inside, -0.0191)
        self.assertLess(outside, -0.0191)

    def test_outer_end_is_tried_only_without_a_failure(self):
        tried = []
        lockrange.edge(lambda offset: tried.append(offset) or offset < 0.0237, 0.0, 0.06, 6)
        self.assertNotIn(0.06, tried)
        self.assertEqual(len(tried), 6)
        tried.clear()
        lockrange.edge(lambda offset: tried.append(offset) or offset < 0.0599, 0.0, 0.06, 6)
        self.assertEqual(tried[-1], 0.06)

    def test_outer_end_that_locks_fails(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.edge(lambda offset: True, 0.0, 0.06, 4)

    def test_narrower_side_in_either_order(self):
        self.assertEqual(lockrange.lock_range(0.025, -0.021), (0.021, 0.025, 0.021))
        self.assertEqual(lockrange.lock_range(0.021, -0.025), (0.021, 0.021, 0.025))

    def test_edges_on_one_side_fail(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.lock_range(0.025, 0.01)


class Centred(unittest.TestCase):
    def test_largest_magnitude_in_either_order(self):
        self.assertAlmostEqual(lockrange.largest_magnitude([-292.6e-12, 120.0e-12]), 292.6e-12)
        self.assertAlmostEqual(lockrange.largest_magnitude([120.0e-12, -292.6e-12]), 292.6e-12)
        self.assertAlmostEqual(lockrange.largest_magnitude([13.0e-12, -6.5e-12]), 13.0e-12)

    def test_no_offsets_fail(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.largest_magnitude([])

    def test_garbled_offset_fails(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.largest_magnitude([12e-12, float("nan")])


class BadInput(unittest.TestCase):
    def test_too_few_pulses_in_the_window(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.locked(crossings(RING, 320e-9), pulses(320e-9)[:3], 6, 0.0, 200e-9)

    def test_run_shorter_than_the_window(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.locked(crossings(RING, 200e-9), pulses(200e-9), 6, 100e-9, 200e-9)

    def test_pulse_outside_the_oscillation(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.locked(crossings(RING, 150e-9), pulses(320e-9), 6, 100e-9, 200e-9)

    def test_crossings_out_of_order(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.cycles_at([0, 2e-9, 1e-9], [0.5e-9])

    def test_garbled_waveform_file(self):
        with self.assertRaises(edges.MeasureError):
            edges.load(CASES / "lock_garbled.txt", ["ring", "pulse"])


if __name__ == "__main__":
    unittest.main()
