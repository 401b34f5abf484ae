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


class Sides(unittest.TestCase):
    def test_narrower_side_in_either_order(self):
        self.assertEqual(lockrange.lock_range(0.025, -0.021), (0.021, 0.025, 0.021))
        self.assertEqual(lockrange.lock_range(0.021, -0.025), (0.021, 0.021, 0.025))

    def test_edges_on_one_side_fail(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.lock_range(0.025, 0.01)


class Verdict(unittest.TestCase):
    SPREAD = 6e-12 * RING

    def verdict(self, error, stop, end=1e-6, slip_at=None):
        return lockrange.verdict(crossings(RING * error, stop, slip_at), pulses(stop), 6, 20e-9, end, self.SPREAD)

    def test_settled_track_locks_early(self):
        self.assertEqual(self.verdict(1.0, 60e-9), "locked")

    def test_spread_decides_convergence(self):
        # two pair intervals of 10 ns: 4 ps and 8 ps of drift against 6 ps
        self.assertEqual(self.verdict(1 + 2e-4, 60e-9), "locked")
        self.assertIsNone(self.verdict(1 + 4e-4, 60e-9))
        self.assertIsNone(self.verdict(1 - 4e-4, 60e-9))

    def test_slip_after_settle_fails_at_once(self):
        self.assertEqual(self.verdict(1.0, 80e-9, slip_at=50e-9), "unlocked")

    def test_slip_while_settling_is_allowed(self):
        self.assertEqual(self.verdict(1.0, 80e-9, slip_at=10e-9), "locked")

    def test_drift_of_either_sign_fails(self):
        self.assertEqual(self.verdict(1.005, 120e-9), "unlocked")
        self.assertEqual(self.verdict(0.995, 120e-9), "unlocked")

    def test_unsettled_track_fails_at_the_end(self):
        self.assertIsNone(self.verdict(1 + 4e-4, 120e-9, end=200e-9))
        self.assertEqual(self.verdict(1 + 4e-4, 120e-9, end=100e-9), "unlocked")
        self.assertEqual(self.verdict(1.0, 120e-9, end=100e-9), "locked")

    def test_too_little_data_is_undecided(self):
        self.assertIsNone(self.verdict(1.0, 24e-9))

    def test_no_crossings_fail(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.verdict([1e-9], pulses(60e-9), 6, 20e-9, 1e-6, self.SPREAD)


class Adler(unittest.TestCase):
    def phases(self, down, up, centre, sense=1):
        return [centre + sense * np.arcsin(0.012 / up), centre - sense * np.arcsin(0.012 / -down)]

    def test_each_side_by_itself(self):
        down, up = lockrange.adler_edges([0.012, -0.012], self.phases(-0.024, 0.034, 0.3), 0.3)
        self.assertAlmostEqual(down, -0.024, places=9)
        self.assertAlmostEqual(up, 0.034, places=9)

    def test_unequal_sides_in_either_order(self):
        down, up = lockrange.adler_edges([-0.012, 0.012], self.phases(-0.034, 0.024, -2.0)[::-1], -2.0)
        self.assertAlmostEqual(down, -0.034, places=9)
        self.assertAlmostEqual(up, 0.024, places=9)

    def test_phase_sense_and_wrap_do_not_matter(self):
        down, up = lockrange.adler_edges([0.012, -0.012], self.phases(-0.024, 0.034, 3.1, -1), 3.1)
        self.assertAlmostEqual(down, -0.024, places=9)
        self.assertAlmostEqual(up, 0.034, places=9)

    def test_phases_on_one_side_fail(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.adler_edges([0.012, -0.012], [0.5, 0.4], 0.3)

    def test_wrong_points_fail(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.adler_edges([0.012], [0.5], 0.3)
        with self.assertRaises(edges.MeasureError):
            lockrange.adler_edges([0.012, 0.010], [0.5, 0.1], 0.3)
        with self.assertRaises(edges.MeasureError):
            lockrange.adler_edges([0.012, -0.012], [0.5, float("nan")], 0.3)


class Confirm(unittest.TestCase):
    def run_search(self, edge, predicted, locked=0.012):
        tried = []
        found = lockrange.confirm(lambda offset: tried.append(offset) or abs(offset) < abs(edge), locked, predicted,
                                  0.002, 0.06 if predicted > 0 else -0.06)
        return found, tried

    def test_good_prediction_takes_two_trials(self):
        (inside, outside), tried = self.run_search(0.0237, 0.0240)
        self.assertEqual(len(tried), 2)
        self.assertAlmostEqual(inside, 0.0230)
        self.assertAlmostEqual(outside, 0.0250)

    def test_prediction_too_wide_is_narrowed_from_the_failure(self):
        (inside, outside), tried = self.run_search(0.0237, 0.0300)
        self.assertTrue(np.allclose(tried, [0.029, 0.027, 0.023, 0.025]))
        self.assertAlmostEqual(inside, 0.023)
        self.assertAlmostEqual(outside, 0.025)

    def test_narrowing_ends_at_the_known_lock(self):
        (inside, outside), tried = self.run_search(0.0125, 0.0300)
        self.assertLess(inside, 0.0125)
        self.assertGreater(outside, 0.0125)
        self.assertLessEqual(outside - inside, 0.002 + 1e-12)

    def test_prediction_too_narrow_is_widened(self):
        (inside, outside), tried = self.run_search(0.0237, 0.0180)
        self.assertAlmostEqual(inside, 0.0230)
        self.assertAlmostEqual(outside, 0.0250)

    def test_widening_follows_a_new_prediction(self):
        tried = []
        found = lockrange.confirm(lambda offset: tried.append(offset) or offset < 0.0237, 0.012, 0.018, 0.002, 0.06,
                                  extend=lambda inside: 0.0245)
        self.assertTrue(np.allclose(tried[:3], [0.017, 0.019, 0.0245]))
        self.assertLessEqual(found[0], 0.0237)
        self.assertGreater(found[1], 0.0237)

    def test_prediction_short_of_a_resolution_is_not_used(self):
        tried = []
        lockrange.confirm(lambda offset: tried.append(offset) or offset < 0.0237, 0.012, 0.018, 0.002, 0.06,
                          extend=lambda inside: inside + 0.0005)
        self.assertAlmostEqual(tried[2], 0.021)

    def test_prediction_beyond_the_search_is_not_used(self):
        tried = []
        lockrange.confirm(lambda offset: tried.append(offset) or offset < 0.0237, 0.012, 0.018, 0.002, 0.06,
                          extend=lambda inside: 1.0)
        self.assertAlmostEqual(tried[2], 0.021)

    def test_lower_edge(self):
        (inside, outside), _ = self.run_search(-0.0191, -0.0200, locked=-0.012)
        self.assertGreater(inside, -0.0191)
        self.assertLess(outside, -0.0191)
        self.assertAlmostEqual(inside - outside, 0.002)

    def test_known_lock_outside_the_prediction_fails(self):
        with self.assertRaises(edges.MeasureError):
            self.run_search(0.0237, 0.0100)
        with self.assertRaises(edges.MeasureError):
            self.run_search(-0.0237, -0.0240, locked=0.012)

    def test_lock_without_end_fails(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.confirm(lambda offset: True, 0.012, 0.024, 0.002, 0.06)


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
    def test_pulse_before_the_oscillation(self):
        early = np.concatenate([[0.05e-9], pulses(120e-9)])
        with self.assertRaises(edges.MeasureError):
            lockrange.verdict(crossings(RING, 120e-9), early, 6, 0.0, 1e-6, 0.01)

    def test_crossings_out_of_order(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.cycles_at([0, 2e-9, 1e-9], [0.5e-9])

    def test_garbled_waveform_file(self):
        with self.assertRaises(edges.MeasureError):
            edges.load(CASES / "lock_garbled.txt", ["ring", "pulse"])


if __name__ == "__main__":
    unittest.main()
