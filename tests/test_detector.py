import unittest

from tests.context import CASES
import detector
import edges


class Start(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "detector_initial.txt").read_text()

    def test_levels_by_node(self):
        levels = detector.initial_solution(self.text)
        self.assertEqual(set(levels), {"vdd", "xbias.enb", "ring_p", "xring.xstage1.tail"})
        self.assertAlmostEqual(levels["xbias.enb"], 6.22037e-07, places=12)
        self.assertAlmostEqual(levels["ring_p"], 0.99, places=9)

    def test_missing_or_garbled_table_fails(self):
        garbled = self.text.replace("0.213456", "0.21x456")
        for text in ("", self.text.replace("Initial Transient Solution", "Operating point"), garbled,
                     self.text.replace("xbias.enb                          6.22037e-07", "xbias.enb 6.2 V")):
            with self.subTest(text[:40]), self.assertRaises(edges.MeasureError):
                detector.initial_solution(text)


class Reference(unittest.TestCase):
    def test_edges_alternate_from_low(self):
        points = [float(word) for word in detector.reference_pwl([1e-9, 6e-9, 11e-9], 1.8).split()]
        times, levels = points[0::2], points[1::2]
        self.assertEqual(times, [0, 1e-9, 1.1e-9, 6e-9, 6.1e-9, 11e-9, 11.1e-9])
        self.assertEqual(levels, [0, 0, 1.8, 1.8, 0, 0, 1.8])


if __name__ == "__main__":
    unittest.main()
