import os
import tempfile
import unittest
from unittest import mock

from tests.context import CASES
import ngspice
from edges import MeasureError


class Measures(unittest.TestCase):
    def test_reads_values_and_leaves_out_failures(self):
        log = (CASES / "ngspice_measures.log").read_text()
        values = ngspice.measures(log)
        self.assertAlmostEqual(values["fosc"], 1.2345e9)
        self.assertAlmostEqual(values["vavg"], -0.25)
        self.assertNotIn("tdelay", values)


class Runs(unittest.TestCase):
    def test_divider_gives_its_known_voltage(self):
        deck = "* divider\nv1 a 0 1.8\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
        with tempfile.TemporaryDirectory() as where:
            log = ngspice.run(deck, where)
        self.assertRegex(log, r"v\(b\) = 4\.50*e-01")

    def test_unknown_subcircuit_fails(self):
        deck = "* broken\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
        with tempfile.TemporaryDirectory() as where, self.assertRaises(MeasureError):
            ngspice.run(deck, where)

    def test_needs_signoff_corner(self):
        with mock.patch.dict(os.environ, {}, clear=True), self.assertRaises(MeasureError):
            ngspice.corner()


if __name__ == "__main__":
    unittest.main()
