import unittest

import tests.context
import injection

EDGE = 100e-12
PERIOD = 10e-9


class Stopped(injection.Ring):
    """A ring without a session: run_to only records where the run would stop."""

    def __init__(self, now, first=3e-9):
        self.now, self.reference, self.stops = now, (first, PERIOD), []

    def run_to(self, stop):
        self.stops.append(stop)
        self.now = stop


class LowPhase(unittest.TestCase):
    def test_already_low_needs_no_run(self):
        ring = Stopped(3e-9 + 3 * PERIOD + PERIOD / 2 + 2 * EDGE)
        ring.low_phase()
        self.assertEqual(ring.stops, [])

    def test_falling_edge_is_waited_out(self):
        ring = Stopped(3e-9 + 3 * PERIOD + PERIOD / 2 + EDGE / 2)
        ring.low_phase()
        self.assertAlmostEqual(ring.stops[0], 3e-9 + 3.5 * PERIOD + 2 * EDGE, delta=1e-15)

    def test_high_phase_waits_for_its_fall(self):
        ring = Stopped(3e-9 + 3 * PERIOD + EDGE)
        ring.low_phase()
        self.assertEqual(len(ring.stops), 1)
        self.assertAlmostEqual(ring.stops[0], 3e-9 + 3.5 * PERIOD + 2 * EDGE, delta=1e-15)

    def test_end_of_the_low_phase_is_not_used(self):
        ring = Stopped(3e-9 + 4 * PERIOD - EDGE)
        ring.low_phase()
        self.assertAlmostEqual(ring.stops[0], 3e-9 + 4.5 * PERIOD + 2 * EDGE, delta=1e-15)


if __name__ == "__main__":
    unittest.main()
