import json
import sys
import tempfile
import unittest
from pathlib import Path

from tests.context import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import cpu_table


class BenchOf(unittest.TestCase):
    def test_bench_and_corner(self):
        self.assertEqual(cpu_table.bench_of("/x/build/signoff/ilcm/spec/loop/ss_hot/loop1200"), "loop")

    def test_fault(self):
        self.assertEqual(cpu_table.bench_of("/x/build/signoff/ilcm/faults/slip_flag/build"), "fault slip_flag")

    def test_elsewhere(self):
        self.assertEqual(cpu_table.bench_of("/x/benches"), "signoff and tests")
        self.assertEqual(cpu_table.bench_of(""), "signoff and tests")


class Stat(unittest.TestCase):
    def test_user_and_system(self):
        ticks = cpu_table.TICKS
        line = f"42 (ngspice (b) x) S 7 42 42 0 -1 0 1 2 3 4 {3 * ticks} {ticks} 0 0 20 0 1 0 5 6 7"
        self.assertAlmostEqual(cpu_table.cpu_seconds(line), 4.0)
        self.assertEqual(cpu_table.parent_of(line), 7)

    def test_short_line_fails(self):
        with self.assertRaises(ValueError):
            cpu_table.cpu_seconds("42 (ngspice) S 7 42")


class Table(unittest.TestCase):
    def test_charge_sums_by_bench(self):
        seen = {(1, 0): ("loop", 30.0), (2, 1): ("loop", 90.0), (3, 0): ("ring", 60.0)}
        self.assertEqual(cpu_table.charge(seen), {"loop": 120.0, "ring": 60.0})

    def test_largest_first_in_either_order(self):
        for table in ({"ring": 60.0, "loop": 120.0}, {"loop": 120.0, "ring": 60.0}):
            lines = cpu_table.table_lines(table)
            self.assertTrue(lines[1].startswith("loop"))
            self.assertIn("2.0", lines[1])
            self.assertTrue(lines[2].startswith("ring"))
            self.assertIn("3.0", lines[-1])

    def test_empty_table_fails(self):
        with self.assertRaises(ValueError):
            cpu_table.table_lines({})

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cpu.json"
            path.write_text(json.dumps({"loop": "many"}))
            with self.assertRaises(ValueError):
                cpu_table.show(path)
            path.write_text("{loop")
            with self.assertRaises(ValueError):
                cpu_table.show(path)


class Descendants(unittest.TestCase):
    def test_tree(self):
        processes = {10: (1, 0.0), 11: (10, 0.0), 12: (11, 0.0), 13: (1, 0.0)}
        self.assertEqual(sorted(cpu_table.descendants(processes, 10)), [11, 12])


if __name__ == "__main__":
    unittest.main()
