import os
import unittest
from unittest import mock

import numpy as np

from tests.context import CASES, ROOT
import sys
sys.path.insert(0, str(ROOT / "model"))
import agreement
from edges import MeasureError

PERIOD = 1 / 600e6
PULSE = 5e-9
DELAY = 0.73e-9


def runs(errors, drift=3e-12, split=20e-12, before=4):
    """Pulse centres and offsets of a run with the step and of one without it: both drift alike,
    with the falling-edge pulses split from the rising ones, and the stepped run has the given
    errors from the step on."""
    index = np.arange(before + len(errors))
    first_edge = 100e-9
    centres = first_edge + DELAY + PULSE * index
    falling = (index - before) % 2 == 1
    plain = -10e-12 + split * falling + drift * index ** 1.5
    stepped = plain.copy()
    stepped[before:] += np.asarray(errors)
    step_edge = first_edge + PULSE * before
    return centres, stepped % PERIOD, centres.copy(), plain % PERIOD, step_edge


class TwoRuns(unittest.TestCase):
    errors = np.array([-75e-12, -50e-12, -35e-12, -25e-12])

    def test_difference_of_the_runs_after_the_step(self):
        centres, stepped, plain_centres, plain, step_edge = runs(self.errors)
        found, before = agreement.errors_after_step(centres, stepped, plain_centres, plain, PERIOD, step_edge, DELAY)
        np.testing.assert_allclose(found, self.errors, atol=1e-15)
        np.testing.assert_allclose(before, 0.0, atol=1e-15)

    def test_errors_keep_their_sign_and_size(self):
        centres, stepped, plain_centres, plain, step_edge = runs(-2 * self.errors)
        found, _ = agreement.errors_after_step(centres, stepped, plain_centres, plain, PERIOD, step_edge, DELAY)
        np.testing.assert_allclose(found, -2 * self.errors, atol=1e-15)

    def test_offsets_across_the_fold(self):
        centres, stepped, plain_centres, plain, step_edge = runs(self.errors, drift=0.0, split=12e-12)
        self.assertTrue(np.any(plain > PERIOD / 2))
        found, _ = agreement.errors_after_step(centres, stepped, plain_centres, plain, PERIOD, step_edge, DELAY)
        np.testing.assert_allclose(found, self.errors, atol=1e-15)

    def test_runs_apart_before_the_step_fail(self):
        centres, stepped, plain_centres, plain, step_edge = runs(self.errors)
        stepped[2] += 2e-12
        with self.assertRaises(MeasureError):
            agreement.errors_after_step(centres, stepped, plain_centres, plain, PERIOD, step_edge, DELAY)
        centres, stepped, plain_centres, plain, step_edge = runs(self.errors)
        plain_centres[1] += 5e-12
        with self.assertRaises(MeasureError):
            agreement.errors_after_step(centres, stepped, plain_centres, plain, PERIOD, step_edge, DELAY)

    def test_too_few_pulses_fail(self):
        centres, stepped, plain_centres, plain, step_edge = runs(self.errors[:2])
        with self.assertRaises(MeasureError):
            agreement.errors_after_step(centres, stepped, plain_centres, plain, PERIOD, step_edge, DELAY)
        centres, stepped, plain_centres, plain, step_edge = runs(self.errors, before=1)
        with self.assertRaises(MeasureError):
            agreement.errors_after_step(centres, stepped, plain_centres, plain, PERIOD, step_edge, DELAY)


def pairs(edges_at, time):
    """A true and complement pair that toggles at each of the times."""
    state = np.searchsorted(np.asarray(edges_at, float), time, side="right") % 2
    return state * 1.8, (1 - state) * 1.8


class Release(unittest.TestCase):
    time = np.arange(0, 12e-9, 10e-12)

    def release(self, divided, reference, until=None):
        time = self.time if until is None else self.time[self.time < until]
        div, div_b = pairs(divided, time)
        ref, ref_b = pairs(reference, time)
        return agreement.release_time(time, dict(div=div, div_b=div_b, ref=ref, ref_b=ref_b), 7.5e-9, PULSE)

    def test_midway_from_a_divided_edge_to_the_next_reference_edge(self):
        found = self.release([3.5e-9, 8.5e-9], [0.3e-9, 5.3e-9, 10.3e-9])
        self.assertAlmostEqual(found * 1e9, 9.4, delta=0.02)

    def test_reference_edge_before_or_after_the_divided_one(self):
        early = self.release([3.5e-9], [0.3e-9, 5.3e-9], 7.5e-9)
        late = self.release([3.5e-9], [0.3e-9], 4.5e-9)
        self.assertAlmostEqual(early * 1e9, 9.4, delta=0.02)
        self.assertAlmostEqual(late * 1e9, 9.4, delta=0.02)

    def test_divided_edge_late_in_the_half_period(self):
        found = self.release([1.0e-9, 6.0e-9], [0.3e-9, 5.3e-9], 7.5e-9)
        self.assertAlmostEqual(found * 1e9, 8.15, delta=0.02)

    def test_no_divided_edge_fails(self):
        with self.assertRaises(MeasureError):
            self.release([], [0.3e-9, 5.3e-9])


class Levels(unittest.TestCase):
    def setUp(self):
        patch = mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.8"})
        patch.start()
        self.addCleanup(patch.stop)

    def test_levels_go_inside_the_top_and_ports_keep_their_names(self):
        levels = agreement.initial_levels(CASES / "agreement_initial.log")
        self.assertEqual(levels, {"vdd": 1.89, "en": 1.89, "xilcm.xbias.vp": 0.622307, "xilcm.ring_p": 1.0395,
                                  "xilcm.ring_n": 1.4175, "xilcm.pulse": 0.0, "tile_clock": 1.89,
                                  "pd_en": 0.0, "strength2": 1.8, "strength1": 0.0})

    def test_missing_or_garbled_log_fails(self):
        for name in ("agreement_missing.log", "agreement_initial_garbled.log"):
            with self.assertRaises(MeasureError):
                agreement.initial_levels(CASES / name)


if __name__ == "__main__":
    unittest.main()
