import os
from pathlib import Path
import tempfile
import unittest
from unittest import mock

import numpy as np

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

    def test_session_stops_alters_and_resumes(self):
        deck = "* rc\nvin a 0 pulse(0 1 0 1p 1p 1 2)\nr1 a b 1k\nc1 b 0 1p\n"
        with tempfile.TemporaryDirectory() as where, ngspice.Session(deck, where) as session:
            session.command("stop when time > 1n", "tran 10p 4n")
            self.assertAlmostEqual(session.value("v(b)[length(v(b))-1]"), 1 - np.exp(-1), delta=0.01)
            session.command("delete all", "alter @vin[pulse] = [ 0 -1 0 1p 1p 1 2 ]", "resume")
            self.assertAlmostEqual(session.value("v(b)[length(v(b))-1]"), -1 + (2 - np.exp(-1)) * np.exp(-3),
                                   delta=0.01)

    def test_session_failure_raises(self):
        deck = "* broken\nx1 a 0 nosuchcell\nv1 a 0 1\n"
        with tempfile.TemporaryDirectory() as where, self.assertRaises(MeasureError):
            with ngspice.Session(deck, where) as session:
                session.command("tran 1p 10p")
        deck = "* rc\nvin a 0 1\nr1 a b 1k\nc1 b 0 1p\n"
        with tempfile.TemporaryDirectory() as where, ngspice.Session(deck, where) as session:
            with self.assertRaises(MeasureError):
                session.value("v(nosuchnode)")

    def test_needs_signoff_corner(self):
        with mock.patch.dict(os.environ, {}, clear=True), self.assertRaises(MeasureError):
            ngspice.corner()


class Workers(unittest.TestCase):
    def test_one_unless_set(self):
        import os
        from unittest import mock
        import ngspice
        with mock.patch.dict(os.environ, {}, clear=False):
            os.environ.pop("ILCM_BENCH_WORKERS", None)
            self.assertEqual(ngspice.workers(), 1)
        with mock.patch.dict(os.environ, {"ILCM_BENCH_WORKERS": "2"}):
            self.assertEqual(ngspice.workers(), 2)

    def test_garbled_fails(self):
        import os
        from unittest import mock
        import ngspice
        from edges import MeasureError
        for text in ("0", "two", "-1", ""):
            with mock.patch.dict(os.environ, {"ILCM_BENCH_WORKERS": text}):
                with self.assertRaises(MeasureError):
                    ngspice.workers()


class Netlists(unittest.TestCase):
    def check(self, text):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            if text is not None:
                Path(netlist).write_text(text)
            environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": netlist}
            with mock.patch.dict(os.environ, environment):
                return ngspice.netlist_of("ring")

    def test_extracted_ring_is_named(self):
        self.assertEqual(self.check("* The cells\n* ring, extracted by the project\n.subckt ring a\n.ends\n"),
                         "extracted layout")

    def test_schematic_otherwise(self):
        self.assertEqual(self.check("* The cells\n* outbuf, extracted by the project\n.subckt ring a\n.ends\n"),
                         "schematic")

    def test_missing_netlist_fails(self):
        with self.assertRaises(OSError):
            self.check(None)


if __name__ == "__main__":
    unittest.main()
