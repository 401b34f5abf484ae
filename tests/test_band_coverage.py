import os
import re
import unittest
from unittest import mock

import numpy as np

from tests.context import CASES
import band_coverage
import edges
import tuning

TARGETS = (600e6, 800e6, 1000e6, 1200e6)


class Ring:
    """Answers a sweep's commands as a ring of one frequency would, crossing every half period."""

    def __init__(self, frequency, phase=0.13e-9, crossings=True):
        self.frequency, self.phase, self.crossings = frequency, phase, crossings
        self.horizon = 0.0

    def command(self, *lines):
        for line in lines:
            if found := re.match(r"stop when time > (\S+)", line):
                self.horizon = float(found.group(1))
        return ""

    def measures(self, lines):
        (line,) = lines
        name = line.split()[2]
        number = re.search(r"cross=(\w+)", line).group(1)
        start = float(re.search(r"from=(\S+)", line).group(1))
        half = 0.5 / self.frequency
        times = self.phase + half * np.arange(int(self.horizon / half) + 2) if self.crossings else np.array([])
        times = times[(times > start) & (times <= self.horizon)]
        if times.size == 0 or (number != "LAST" and times.size < int(number)):
            raise edges.MeasureError(f"measure {name} failed")
        return {name: float(times[-1] if number == "LAST" else times[int(number) - 1])}


class Cycle(unittest.TestCase):
    def sweep(self, ring, steps=100):
        return band_coverage.Sweep(ring, 1 / (ring.frequency * steps))

    def test_known_frequency(self):
        ring = Ring(1.2e9)
        self.assertAlmostEqual(self.sweep(ring).cycle(1.0, 1 / 1.2e9, 5e-9) / 1.2e9, 1.0, places=9)

    def test_guess_far_off_still_reads_the_ring(self):
        for guess in (0.7e9, 1.8e9):
            ring = Ring(1.2e9)
            self.assertAlmostEqual(self.sweep(ring).cycle(1.0, 1 / guess) / 1.2e9, 1.0, places=9)

    def test_bands_in_turn_keep_their_own_frequency(self):
        ring = Ring(2.0e9)
        sweep = self.sweep(ring)
        first = sweep.cycle(1.0, 0.5e-9, 5e-9)
        ring.frequency = 1.9e9
        second = sweep.cycle(1.0, 0.5e-9 * 1.04)
        self.assertAlmostEqual(first / 2.0e9, 1.0, places=9)
        self.assertAlmostEqual(second / 1.9e9, 1.0, places=9)

    def test_step_too_coarse_fails(self):
        ring = Ring(1.2e9)
        with self.assertRaises(edges.MeasureError):
            self.sweep(ring, steps=band_coverage.STEPS_PER_CYCLE / 2).cycle(1.0, 1 / 1.2e9)

    def test_stopped_ring_fails(self):
        with self.assertRaises(edges.MeasureError):
            self.sweep(Ring(1.2e9, crossings=False)).cycle(1.0, 1 / 1.2e9)


class Margins(unittest.TestCase):
    def test_known_table(self):
        low, high = tuning.load(CASES / "ring_bands_known.txt")
        expected = [-50 / 6, 12.5, 10, 100 / 12]
        self.assertTrue(np.allclose(band_coverage.margins_pct(low, high, TARGETS), expected))

    def test_vctrl_columns_in_either_order(self):
        low, high = tuning.load(CASES / "ring_bands_known.txt")
        self.assertTrue(np.allclose(band_coverage.margins_pct(high, low, TARGETS),
                                    band_coverage.margins_pct(low, high, TARGETS)))

    def test_best_band_in_either_place(self):
        low, high = [1.30e9, 1.25e9], [1.15e9, 1.0e9]
        self.assertAlmostEqual(band_coverage.margins_pct(low, high, [1.2e9])[0], 100 * 0.05 / 1.2)
        self.assertAlmostEqual(band_coverage.margins_pct(low[::-1], high[::-1], [1.2e9])[0], 100 * 0.05 / 1.2)

    def test_stopped_band_fails(self):
        with self.assertRaises(edges.MeasureError):
            band_coverage.margins_pct([1.2e9, 0.0], [1.0e9, 0.8e9], TARGETS)

    def test_garbled_table_fails(self):
        with self.assertRaises(edges.MeasureError):
            tuning.load(CASES / "ring_bands_garbled.txt")


class Neighbours(unittest.TestCase):
    def included(self, name):
        environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(CASES / "none.spice"),
                       "SIGNOFF_NETLIST": str(CASES / name)}
        with mock.patch.dict(os.environ, environment):
            return [path.name for path in band_coverage.neighbours()]

    def test_schematics_of_the_undrawn_neighbours(self):
        self.assertEqual(self.included("coverage_cells_ring.spice"), ["outbuf.sp", "bias.sp"])

    def test_neighbours_in_the_netlist_are_not_included_again(self):
        self.assertEqual(self.included("coverage_cells_all.spice"), [])

    def test_netlist_without_the_ring_fails(self):
        with self.assertRaises(edges.MeasureError):
            self.included("coverage_cells_no_ring.spice")

    def test_missing_netlist_fails(self):
        with self.assertRaises(edges.MeasureError):
            self.included("no_such_cells.spice")


if __name__ == "__main__":
    unittest.main()
