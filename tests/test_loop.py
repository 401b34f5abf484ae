import math
import unittest

import numpy as np

from tests.context import CASES
import cosim
import edges
import loop
import loopmeas
from edges import MeasureError

PERIOD = 1 / 1.2e9


def run2(offsets):
    centres = np.arange(1, 13) * 5e-9
    error, drift, worst = loopmeas.final_window(centres, offsets, 10e-12, PERIOD, 10e-9, 60e-9, 10)
    return dict(error=error, drift=drift, worst=worst, count=dict(right=True), sign=dict(right=True),
                spur=-40.0, power=6.5e-3, logic=dict(lock=1))


class Figures(unittest.TestCase):
    state = dict(settled=True, start=350e-12)

    def test_locked_run_prints_its_figures(self):
        values = loop.figures(1200, dict(state=self.state, run2=run2(np.full(12, 14e-12))))
        self.assertEqual(values["locked"], 1)
        self.assertEqual(values["logic_locked"], 1)
        self.assertAlmostEqual(values["phase_error_ps"], 4, delta=1e-6)
        self.assertAlmostEqual(values["power_mw"], 6.5)

    def test_logic_lock_bit_is_its_own(self):
        figures = run2(np.full(12, 14e-12))
        figures["logic"]["lock"] = 0
        values = loop.figures(1200, dict(state=self.state, run2=figures))
        self.assertEqual((values["locked"], values["logic_locked"]), (1, 0))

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
        self.assertTrue(math.isnan(values["logic_locked"]))
        self.assertNotIn("spur_dbc", values)


class Logic(unittest.TestCase):
    def test_settling_run_follows_the_logic(self):
        found = loop.settling_logic(cosim.vcd(CASES / "cosim_settling_vcd.txt"), 400e-9)
        self.assertEqual([name for _, name in found["states"]], ["LOAD", "RESTART", "TRACK", "DETECT"])
        self.assertAlmostEqual(found["release"], 100.4e-9, delta=1e-15)
        self.assertAlmostEqual(found["enable"], 100.4e-9, delta=1e-15)
        self.assertAlmostEqual(found["step"], 260.4e-9, delta=1e-15)
        self.assertEqual((found["strength"], found["first_code"], found["code"], found["end"]), (4, 3, 0, "DETECT"))
        self.assertIn("from 3 to 0 at 260.4 ns", loop.settling_text(found))

    def test_release_away_from_the_settling_test_fails(self):
        changes = cosim.vcd(CASES / "cosim_settling_vcd.txt")
        for name in ("logic_preset", "logic_pd_en"):
            moved = dict(changes)
            moved[name] = [(moment + 20e-9 if moment > 50e-9 else moment, value) for moment, value in changes[name]]
            with self.subTest(name=name), self.assertRaises(MeasureError):
                loop.settling_logic(moved, 400e-9)
        never = dict(changes, logic_pd_en=[(0.0, "0")])
        with self.assertRaises(MeasureError):
            loop.settling_logic(never, 400e-9)

    def test_locked_run_reports_the_lock_bit_and_its_fall(self):
        changes = cosim.vcd(CASES / "cosim_locked_vcd.txt")
        held = loop.locked_logic(changes, 10e-9, 60e-9)
        self.assertEqual((held["lock"], held["fell"], held["end"]), (1, None, "LOCKED"))
        self.assertAlmostEqual(held["restart"], 15.4e-9, delta=1e-15)
        self.assertAlmostEqual(loop.locked_logic(changes, 1e-9, 60e-9)["start"], 2.001e-9, delta=1e-15)
        lost = loop.locked_logic(changes, 10e-9, 75e-9)
        self.assertEqual((lost["lock"], lost["end"]), (0, "LOST"))
        self.assertAlmostEqual(lost["fell"], 70.4e-9, delta=1e-15)
        self.assertIn("fell 60.40 ns after the first edge", loop.locked_text(lost))

    def test_missing_dump_fails(self):
        with self.assertRaises(MeasureError):
            loop.locked_logic(cosim.vcd(CASES / "cosim_nokit_vcd.txt"), 10e-9, 60e-9)
        with self.assertRaises(MeasureError):
            loop.locked_logic(cosim.vcd(CASES / "cosim_garbled_vcd.txt"), 10e-9, 60e-9)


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
