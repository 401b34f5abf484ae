import sys
import unittest

from tests.context import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import merge_parallel


def merged():
    lines, _, _ = merge_parallel.merge((CASES / "merge_extracted.spice").read_text())
    return lines


class Merge(unittest.TestCase):
    def test_fingers_become_one_device(self):
        fingers = [line for line in merged() if "w=3.5" in line]
        self.assertEqual(len(fingers), 1)
        fields = fingers[0].split()
        self.assertEqual(fields[1:5], ["a", "g", "tail", "vss"])
        self.assertIn("m=2", fields)
        # the swapped finger's source area is its drain area here: (0.5 + 0.4) / 2 and (1 + 0.6) / 2
        self.assertIn("ad=0.45", fields)
        self.assertIn("as=0.8", fields)

    def test_other_size_stays_apart(self):
        single = [line for line in merged() if "w=1 " in line + " "]
        self.assertEqual(len(single), 1)
        self.assertNotIn("m=", single[0])

    def test_units_counted_by_node(self):
        units = {line.split()[1]: line.split()[-1] for line in merged() if "cap_mim" in line}
        self.assertEqual(units, {"a": "m=3", "b": "w=1.45"})

    def test_capacitors_summed_in_either_order(self):
        capacitors = [line for line in merged() if line.startswith("C")]
        self.assertEqual(capacitors, ["C0 a vss 3.5f"])

    def test_garbled_inputs_fail(self):
        with self.assertRaises(merge_parallel.MergeError):
            merge_parallel.merge("X0 a b model w=1\n")
        with self.assertRaises(merge_parallel.MergeError):
            merge_parallel.merge(".subckt c a\nC0 a 0 1q\n.ends\n")
        with self.assertRaises(merge_parallel.MergeError):
            merge_parallel.merge(".subckt c a\nX0 w=1\n.ends\n")


if __name__ == "__main__":
    unittest.main()
