import shutil
import sys
import tempfile
import unittest
from pathlib import Path

from tests.context import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import results

FOLDER = CASES / "results"


def table_rows():
    values, netlists = results.read_values(FOLDER / "values.csv")
    table = results.read_table(FOLDER / "table.md")
    return results.rows_of(values, netlists, table, results.specs([FOLDER / "ilcm.toml"]))


def table_lines():
    return results.lines_of(table_rows(), "test run")


class Table(unittest.TestCase):
    def test_rows_and_corners(self):
        lines = table_lines()
        lock = next(line for line in lines if line.startswith("| lock |"))
        self.assertEqual(lock, "| lock | at least 1 | 1 | 0 to 1 |  | schematic | missed on the schematic |")

    def test_nan_stays_nan(self):
        error = next(line for line in table_lines() if line.startswith("| static_phase_error |"))
        self.assertIn("| 39.2 | nan |", error)
        self.assertIn("not measured", error)

    def test_model_rows_name_the_model(self):
        jitter = next(line for line in table_lines() if line.startswith("| jitter |"))
        self.assertIn("| model |", jitter)

    def values_of(self, lines):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
            return results.read_values(path)

    def test_samples_go_under_their_corner(self):
        values, _ = self.values_of(["mismatch,tt sample 1,40,ps,schematic", "mismatch,tt sample 2,10,ps,schematic"])
        self.assertEqual(values, {"mismatch": {"tt": [40.0, 10.0]}})

    def test_datasheet_table(self):
        lines = results.rst_lines_of(table_rows(), "test run")
        start = lines.index("   * - lock")
        self.assertEqual(lines[start:start + 7], ["   * - lock", "     - at least 1", "     - 1", "     - 0 to 1",
                                                  "     - ..", "     - schematic", "     - missed on the schematic"])
        self.assertIn(".. list-table::", lines)

    def test_points_of_a_row_are_named_under_their_corner(self):
        values, netlists = self.values_of(["cold,ss_hot temp=-40,2,,schematic", "hot,ff_cold temp=125,0,,schematic",
                                           "plain,ss_hot,1,,schematic"])
        self.assertEqual(values, {"cold": {"ss_hot": [2.0]}, "hot": {"ff_cold": [0.0]}, "plain": {"ss_hot": [1.0]}})
        table = [dict(about=name, limit="at most 0", unit="", status="met") for name in ("cold", "hot", "plain")]
        rows = results.rows_of(values, netlists, table, [("cold", "cold", "vmid"), ("hot", "hot", "vmid"),
                                                         ("plain", "plain", "logic_crossings")])
        self.assertEqual(rows[0][2:5], ["", "2 at temp=-40", ""])
        self.assertEqual(rows[1][2:5], ["", "", "0 at temp=125"])
        self.assertEqual(rows[2][2:6], ["", "1", "", "model"])

    def test_range_in_either_order(self):
        self.assertEqual(results.shown([3.0, 1.0, 2.0]), "1 to 3 (3)")
        self.assertEqual(results.shown([1.0, 3.0]), "1 to 3")
        self.assertEqual(results.shown([float("nan"), 2.0]), "2, nan")


class Inputs(unittest.TestCase):
    def test_garbled_value_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(FOLDER / "values_garbled.csv")

    def test_garbled_table_fails(self):
        with self.assertRaises(results.ResultsError):
            results.read_table(FOLDER / "table_garbled.md")

    def test_missing_files_fail(self):
        with self.assertRaises(results.ResultsError):
            results.read_values(FOLDER / "none.csv")
        with self.assertRaises(results.ResultsError):
            results.read_table(FOLDER / "none.md")

    def test_unknown_row_fails(self):
        values, netlists = results.read_values(FOLDER / "values.csv")
        table = results.read_table(FOLDER / "table.md")
        with self.assertRaises(results.ResultsError):
            results.rows_of(values, netlists, table, [])
        names = results.specs([FOLDER / "ilcm.toml"])
        with self.assertRaises(results.ResultsError):
            results.rows_of(values, netlists, table, [names[1], names[0], names[2]])

    def test_readme_markers(self):
        with tempfile.TemporaryDirectory() as folder:
            readme = Path(folder) / "README.md"
            readme.write_text(f"intro\n{results.BEGIN}\nold\n{results.END}\nafter\n")
            results.replace(readme, ["new"])
            self.assertEqual(readme.read_text(), f"intro\n{results.BEGIN}\nnew\n{results.END}\nafter\n")
            readme.write_text("no markers\n")
            with self.assertRaises(results.ResultsError):
                results.replace(readme, ["new"])
            sheet = Path(folder) / "datasheet.rst"
            sheet.write_text(f"intro\n{results.RST_BEGIN}\nold\n{results.RST_END}\nafter\n")
            results.replace(sheet, ["new"], results.RST_BEGIN, results.RST_END)
            self.assertEqual(sheet.read_text(), f"intro\n{results.RST_BEGIN}\nnew\n{results.RST_END}\nafter\n")


SPICE = "* the stage\nxm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ sets the delay\n"
PYTHON = '"""Bench."""\n\n# the delay\ndef delay(x):\n    """In ps."""\n    return 2 * x\n'
VERILOG = "// the counter\nmodule c(input a, output b); // ports\nassign b = a;\nendmodule\n"


class Digest(unittest.TestCase):
    def digest_of(self, files):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in files.items():
                path = Path(folder) / name
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
            return results.design_digest(folder, ("circuits", "benches", "rtl"))

    def files(self, **changes):
        files = {"circuits/stage.sp": SPICE, "benches/delay.py": PYTHON, "rtl/c.sv": VERILOG}
        files.update(changes)
        return files

    def test_comments_leave_it(self):
        plain = self.digest_of(self.files())
        self.assertRegex(plain, "^[0-9a-f]{16}$")
        commented = self.files(**{
            "circuits/stage.sp": "* a stage of the line\n\n" + SPICE.replace("sets the delay", "half the delay"),
            "benches/delay.py": PYTHON.replace('"""In ps."""', '"""In picoseconds."""') + "# the end\n",
            "rtl/c.sv": VERILOG.replace("// ports", "// its ports"),
        })
        self.assertEqual(self.digest_of(commented), plain)

    def test_a_size_or_a_statement_changes_it(self):
        plain = self.digest_of(self.files())
        self.assertNotEqual(self.digest_of(self.files(**{"circuits/stage.sp": SPICE.replace("w=1 ", "w=2 ")})), plain)
        self.assertNotEqual(self.digest_of(self.files(**{"benches/delay.py": PYTHON.replace("2 * x", "x * 2")})), plain)
        self.assertNotEqual(self.digest_of(self.files(**{"rtl/c.sv": VERILOG.replace("= a", "= ~a")})), plain)
        moved = self.files()
        moved["circuits/other.sp"] = moved.pop("circuits/stage.sp")
        self.assertNotEqual(self.digest_of(moved), plain)

    def test_missing_or_garbled_design_fails(self):
        with self.assertRaises(results.ResultsError):
            self.digest_of({"circuits/stage.sp": SPICE, "rtl/c.sv": VERILOG})
        with self.assertRaises(results.ResultsError):
            self.digest_of(self.files(**{"benches/delay.py": "def delay(x:\n"}))

    def test_check_of_a_document(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in self.files().items():
                path = Path(folder) / name
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(text)
            present = results.design_digest(folder, ("circuits", "benches", "rtl"))
            readme = Path(folder) / "README.md"
            names = ("circuits", "benches", "rtl")
            readme.write_text(f"{results.BEGIN}\nRun: a run; design digest {present} (tools/results.py).\n{results.END}\n")
            results.check(readme, folder, names)
            readme.write_text(f"{results.BEGIN}\nRun: a run; design digest {'0' * 16} (tools/results.py).\n{results.END}\n")
            with self.assertRaisesRegex(results.ResultsError, "run the sign-off again"):
                results.check(readme, folder, names)
            readme.write_text(f"{results.BEGIN}\nRun: a run.\n{results.END}\n")
            with self.assertRaisesRegex(results.ResultsError, "no design digest"):
                results.check(readme, folder, names)
            readme.write_text("no table\n")
            with self.assertRaisesRegex(results.ResultsError, "markers"):
                results.check(readme, folder, names)

    def test_project_of_a_run_folder(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder).resolve()
            (root / "signoff").mkdir()
            (root / "signoff" / "ilcm.toml").write_text("")
            spec = root / "build" / "signoff" / "ilcm" / "spec"
            spec.mkdir(parents=True)
            self.assertEqual(results.project_of(spec), root)
            (root / "signoff" / "ilcm.toml").unlink()
            with self.assertRaisesRegex(results.ResultsError, "no project"):
                results.project_of(spec)


class Documents(unittest.TestCase):
    def test_tables_were_taken_on_the_present_files(self):
        for document in (ROOT / "README.md", ROOT / "doc" / "datasheet.rst"):
            with self.subTest(document=document.name):
                results.check(document, ROOT)


if __name__ == "__main__":
    unittest.main()
