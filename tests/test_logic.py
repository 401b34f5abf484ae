import unittest

from tests.context import CASES
import logic
from edges import MeasureError


class Figures(unittest.TestCase):
    def test_counts_are_read(self):
        self.assertEqual(logic.figure((CASES / "logic_failed.log").read_text(), "failures"), 3)
        self.assertEqual(logic.figure((CASES / "logic_passed.log").read_text(), "failures"), 0)
        self.assertEqual(logic.figure("reset_unknowns = 12\n", "reset_unknowns"), 12)

    def test_failing_cases_are_named(self):
        self.assertEqual(logic.failed_cases((CASES / "logic_failed.log").read_text()), ["monitors", "start_up"])
        self.assertEqual(logic.failed_cases((CASES / "logic_passed.log").read_text()), [])

    def test_stopped_run_fails(self):
        text = (CASES / "logic_stopped.log").read_text()
        with self.assertRaises(MeasureError):
            logic.figure(text, "failures")
        with self.assertRaises(MeasureError):
            logic.failed_cases(text)

    def test_garbled_figures_fail(self):
        text = (CASES / "logic_garbled.log").read_text()
        with self.assertRaises(MeasureError):
            logic.figure(text, "failures")
        with self.assertRaises(MeasureError):
            logic.figure(text, "reset_unknowns")
        with self.assertRaises(MeasureError):
            logic.figure("failures = -1\n", "failures")

    def test_missing_parameter_set_fails(self):
        with self.assertRaises(MeasureError):
            logic.main([str(CASES / "model_nokit.params")])


if __name__ == "__main__":
    unittest.main()
