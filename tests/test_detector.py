import os
import unittest
from unittest import mock

from tests.context import ROOT
import detector


class StaticCodes(unittest.TestCase):
    def test_corner_runs_every_code_at_mid_output(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_SEED": ""}):
            self.assertEqual(detector.static_codes(0.9), (0, 1, 2, 3))
            self.assertEqual(detector.static_codes(0.4), (3,))
            self.assertEqual(detector.static_codes(1.4), (3,))

    def test_sample_runs_the_bench_code_only(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_SEED": "9"}):
            for voltage in detector.VOLTAGES:
                self.assertEqual(detector.static_codes(voltage), (detector.CODE,))


if __name__ == "__main__":
    unittest.main()
