import math
import unittest

import numpy as np

import tests.context
import edges
import loop
import loopmeas
from edges import MeasureError

PERIOD = 1 / 1.2e9


def run2(offsets):
    centres = np.arange(1, 13) * 5e-9
    error, drift, worst = loopmeas.final_window(centres, offsets, 10e-12, PERIOD, 10e-9, 60e-9, 10)
    return dict(error=error, drift=drift, worst=worst, count=dict(right=True), sign=dict(right=True),
                spur=-40.0, power=6.5e-3)


class Figures(unittest.TestCase):
    state = dict(settled=True, start=350e-12)

    def test_locked_run_prints_its_figures(self):
        values = loop.figures(1200, dict(state=self.state, run2=run2(np.full(12, 14e-12))))
        self.assertEqual(values["locked"], 1)
        self.assertAlmostEqual(values["phase_error_ps"], 4, delta=1e-6)
        self.assertAlmostEqual(values["power_mw"], 6.5)

    def test_slipping_track_prints_nan(self):
        slipping = edges.wrap(10e-12 + 70e-12 * np.arange(12), PERIOD)
        values = loop.figures(1200, dict(state=self.state, run2=run2(slipping)))
        self.assertEqual(values["locked"], 0)
        for name in ("phase_error_ps", "spur_dbc", "power_mw"):
            self.assertTrue(math.isnan(values[name]), name)
        self.assertAlmostEqual(values["start_error_ps"], 350)

    def test_unsettled_run_has_no_second_run_and_prints_nan(self):
        values = loop.figures(600, dict(state=dict(settled=False, start=700e-12)))
        self.assertEqual(values["locked"], 0)
        self.assertTrue(math.isnan(values["phase_error_ps"]))
        self.assertNotIn("spur_dbc", values)


class StandIn(unittest.TestCase):
    def error(self, vctrl, vtarget, gain, curvature):
        change = vctrl - vtarget
        return gain * change + curvature * change ** 2

    def test_fast_ring_at_vmid_tunes_above_vmid(self):
        vtarget = loop.standin_target(0.9, 22e6, -600e6, 0.0)
        self.assertAlmostEqual(vtarget, 0.9 + 22e6 / 600e6, places=9)

    def test_curved_fit_runs_the_drift_at_vmid_in_both_directions(self):
        for drift in (22e6, -30e6):
            with self.subTest(drift=drift):
                vtarget = loop.standin_target(0.9, drift, -600e6, 1.5e9)
                self.assertAlmostEqual(self.error(0.9, vtarget, -600e6, 1.5e9), drift, delta=1.0)
                self.assertLess(abs(vtarget - 0.9), 0.06)

    def test_drift_the_fit_never_reaches_fails(self):
        with self.assertRaises(MeasureError):
            loop.standin_target(0.9, -1e9, -600e6, 1.5e9)


if __name__ == "__main__":
    unittest.main()
