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


class PullPeak(unittest.TestCase):
    """Tracks that drift at 0.048 cycles a pulse pair until 20 ns, slow to a given drift until
    50 ns, and then drift at another, as a ring crawling past its strongest pull does."""

    SPREAD = 6e-12 * RING

    def verdict(self, slow, fast, stop):
        rises, marks = crawling(RING, PULSES, stop, [(0.0, 4e-3 * np.sign(slow)), (20e-9, slow), (50e-9, fast)])
        return lockrange.verdict(rises, marks, 6, 5e-9, 1e-6, self.SPREAD)

    def test_growing_drift_fails_before_half_a_cycle(self):
        self.assertIsNone(self.verdict(1e-3, 3e-3, 45e-9))
        self.assertEqual(self.verdict(1e-3, 3e-3, 75e-9), "unlocked")

    def test_either_side(self):
        self.assertEqual(self.verdict(-1e-3, -3e-3, 75e-9), "unlocked")

    def test_growth_under_the_threshold_is_undecided(self):
        # 0.012 to 0.0132 cycles a pair against 1.15 x 0.012 + 0.0018
        self.assertIsNone(self.verdict(1e-3, 1.1e-3, 75e-9))

    def test_track_that_turns_back_is_not_failed(self):
        self.assertIsNone(self.verdict(-2e-4, 3e-3, 75e-9))


def crawling(frequency, pulse_rate, stop, segments):
    """Rising crossings of an oscillator whose frequency is frequency times (1 + g) over each
    segment (start time, g), as a ring pulled by pulses runs."""
    times = np.arange(0.0, stop, 1e-12)
    factor = np.ones_like(times)
    for begin, gain in segments:
        factor[times >= begin] = 1 + gain
    phase = np.cumsum(frequency * factor) * 1e-12
    index = np.flatnonzero(np.diff(np.floor(phase)) > 0)
    return times[index + 1], np.arange(2e-9, stop - 2e-9, 1 / pulse_rate)


class EdgeEstimate(unittest.TestCase):
    # the harmonic 3 % above the ring; a crawl at 2.7 % above it is the strongest pull
    def estimate(self, detuning, strongest, weaker):
        rate = RING * (1 + detuning) / 6
        segments = [(0.0, weaker), (30e-9, strongest), (70e-9, weaker)]
        rises, marks = crawling(RING, rate, 100e-9, segments)
        return lockrange.edge_estimate(rises, marks, 6, detuning)

    def test_strongest_pull_sets_the_edge(self):
        edge = self.estimate(0.03, 0.027, 0.01)
        self.assertAlmostEqual(edge, 0.027 / (1 + 0.03 - 0.027), places=4)

    def test_lower_side(self):
        edge = self.estimate(-0.03, -0.024, -0.01)
        self.assertAlmostEqual(edge, -0.024 / (1 - 0.03 + 0.024), places=4)

    def test_order_of_the_segments_does_not_matter(self):
        rate = RING * 1.03 / 6
        first = lockrange.edge_estimate(*crawling(RING, rate, 100e-9, [(0.0, 0.027), (40e-9, 0.01)]), 6, 0.03)
        second = lockrange.edge_estimate(*crawling(RING, rate, 100e-9, [(0.0, 0.01), (60e-9, 0.027)]), 6, 0.03)
        self.assertAlmostEqual(first, second, places=4)
        self.assertGreater(first, 0.026)

    def test_no_pull_towards_the_edge_fails(self):
        rate = RING * 1.03 / 6
        with self.assertRaises(edges.MeasureError):
            lockrange.edge_estimate(*crawling(RING, rate, 60e-9, [(0.0, -0.01)]), 6, 0.03)

    def test_garbled_input_fails(self):
        rises, marks = crawling(RING, RING * 1.03 / 6, 60e-9, [(0.0, 0.02)])
        with self.assertRaises(edges.MeasureError):
            lockrange.edge_estimate(rises, marks[:2], 6, 0.03)
        with self.assertRaises(edges.MeasureError):
            lockrange.edge_estimate(rises, marks, 6, 0.0)
        with self.assertRaises(edges.MeasureError):
            lockrange.edge_estimate(rises, marks, 6, float("nan"))


class Search(unittest.TestCase):
    def run_search(self, edge, guess, bias=0.0):
        """A ring that locks inside edge; a failed trial implies an edge that lies short of the
        true one by bias times its own distance beyond it, as a fast slip does."""
        tried = []

        def trial(offset):
            tried.append(offset)
            if abs(offset) < abs(edge):
                return True, None
            return False, edge - np.sign(edge) * bias * (abs(offset) - abs(edge))

        found = lockrange.search(trial, guess, 0.002, 0.06 if guess > 0 else -0.06)
        return found, tried

    def test_failure_near_the_edge_takes_two_trials(self):
        (inside, outside), tried = self.run_search(0.0314, 0.0319)
        self.assertEqual(len(tried), 2)
        self.assertAlmostEqual(inside, 0.0299)
        self.assertAlmostEqual(outside, 0.0319)

    def test_failure_further_out_tries_the_estimate_then_beyond_it(self):
        (inside, outside), tried = self.run_search(-0.02677, -0.032, bias=0.05)
        estimate = -0.02677 + 0.05 * (0.032 - 0.02677)
        self.assertTrue(np.allclose(tried, [-0.032, estimate, estimate - 0.002], rtol=0, atol=1e-9))
        self.assertLessEqual(abs(outside - inside), 0.002 + 1e-12)

    def test_lock_is_widened_until_a_failure(self):
        (inside, outside), tried = self.run_search(-0.0366, -0.032, bias=0.3)
        self.assertTrue(np.allclose(tried[:3], [-0.032, -0.034, -0.036]))
        self.assertGreater(inside, -0.0366)
        self.assertLess(outside, -0.0366)
        self.assertLessEqual(abs(outside - inside), 0.002 + 1e-12)

    def test_biased_estimates_still_bracket_the_edge(self):
        for edge, guess in ((0.0369, 0.045), (-0.025, -0.032), (0.0251, 0.0252), (-0.0201, -0.05)):
            (inside, outside), _ = self.run_search(edge, guess, bias=0.6)
            self.assertLess(abs(inside), abs(edge))
            self.assertGreaterEqual(abs(outside), abs(edge))
            self.assertLessEqual(abs(outside - inside), 0.002 + 1e-12)

    def test_estimate_outside_the_bracket_is_not_used(self):
        tried = []

        def trial(offset):
            tried.append(offset)
            return abs(offset) < 0.0237, 0.09

        lockrange.search(trial, 0.032, 0.002, 0.06)
        self.assertAlmostEqual(tried[1], 0.016)

    def test_lock_without_end_fails(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.search(lambda offset: (True, None), 0.024, 0.002, 0.06)

    def test_guess_beyond_the_search_or_off_its_side_fails(self):
        with self.assertRaises(edges.MeasureError):
            self.run_search(0.0237, 0.07)
        with self.assertRaises(edges.MeasureError):
            lockrange.search(lambda offset: (True, None), 0.03, 0.002, -0.06)
        with self.assertRaises(edges.MeasureError):
            lockrange.search(lambda offset: (True, None), 0.0, 0.002, 0.06)


class StartEdge(unittest.TestCase):
    def test_pulse_centre_lands_on_the_centred_point(self):
        rises = np.arange(0.3e-9, 20e-9, 1 / RING)
        edge = lockrange.start_edge(rises, 20e-9, 0.73e-9, 5e-12, 21e-9, 5)
        nearest = rises[0] + np.round((edge + 0.73e-9 + 5e-12 - rises[0]) * RING) / RING
        self.assertAlmostEqual((nearest - (edge + 0.73e-9)) * 1e12, 5.0, places=3)
        self.assertGreaterEqual(edge, 21e-9)
        self.assertLess(edge, 21e-9 + 1 / RING)

    def test_only_the_last_crossings_count(self):
        early = np.arange(0.3e-9, 10e-9, 1 / (RING * 1.01))
        late = early[-1] + np.arange(1, 13) / RING
        edge = lockrange.start_edge(np.concatenate([early, late]), late[-1] + 1e-12, 0.0, 0.0, late[-1] + 1e-9, 5)
        cycles = (edge - late[-1]) * RING
        self.assertAlmostEqual(cycles, np.round(cycles), places=6)

    def test_too_few_or_unordered_crossings_fail(self):
        with self.assertRaises(edges.MeasureError):
            lockrange.start_edge([1e-9, 2e-9], 3e-9, 0.0, 0.0, 3e-9, 5)
        with self.assertRaises(edges.MeasureError):
            lockrange.start_edge([1e-9, 3e-9, 2e-9, 4e-9], 5e-9, 0.0, 0.0, 5e-9, 5)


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
