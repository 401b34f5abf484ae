import importlib.util
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests.context import CASES, ROOT
import tuning_curves
from edges import MeasureError

specification = importlib.util.spec_from_file_location("tuning_plot", ROOT / "tools" / "tuning_plot.py")
tuning_plot = importlib.util.module_from_spec(specification)
specification.loader.exec_module(tuning_plot)


class Table(unittest.TestCase):
    def test_known_table(self):
        corner, vmid, curves = tuning_plot.load(CASES / "tuning_curves_known.txt")
        self.assertEqual((corner, vmid), ("tt", 0.8964))
        self.assertEqual(sorted(curves), [0, 8])
        vctrl, frequency = curves[8]
        self.assertTrue(np.allclose(vctrl, [0.4, 0.9, 1.4]))
        self.assertTrue(np.allclose(frequency, [1.5e9, 1.3e9, 1.2e9]))

    def test_bench_table_reads_back(self):
        rows = [(0, 0.4, 2.1e9), (0, 0.5, 2.0e9), (63, 0.4, 5.5e8), (63, 0.5, 5.3e8)]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "table.txt"
            tuning_curves.write_table(path, "ss_hot", 0.85, rows)
            corner, vmid, curves = tuning_plot.load(path)
        self.assertEqual((corner, vmid), ("ss_hot", 0.85))
        self.assertTrue(np.allclose(curves[63][1], [5.5e8, 5.3e8]))

    def test_garbled_or_missing_table_fails(self):
        for path in (CASES / "tuning_curves_garbled.txt", CASES / "tuning_curves_missing.txt"):
            with self.assertRaises(MeasureError):
                tuning_plot.load(path)

    def test_falling_vctrl_or_dead_band_fails(self):
        text = (CASES / "tuning_curves_known.txt").read_text()
        for bad in (text.replace("0 0.900 1.8e+09", "0 0.300 1.8e+09"), text.replace("1.3e+09", "0")):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "table.txt"
                path.write_text(bad)
                with self.assertRaises(MeasureError):
                    tuning_plot.load(path)


if __name__ == "__main__":
    unittest.main()
