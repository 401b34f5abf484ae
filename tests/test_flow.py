import unittest

from tests.context import CASES
import flow
from edges import MeasureError


def case(name):
    return (CASES / name).read_text()


class Slacks(unittest.TestCase):
    def test_corner_slacks_are_read(self):
        slacks = flow.corner_slacks(case("flow_corners.rpt"))
        self.assertEqual(slacks["slow"], (1.2345, 0.3120))
        self.assertEqual(slacks["fast"], (4.5012, 0.0812))

    def test_worst_of_both_corners(self):
        # setup is worse at the first corner listed and hold at the second, then the other way round
        self.assertEqual(flow.worst_slacks(flow.corner_slacks(case("flow_corners.rpt"))), (1.2345, 0.0812))
        self.assertEqual(flow.worst_slacks(flow.corner_slacks(case("flow_corners_negative.rpt"))), (-0.1970, 0.0450))

    def test_negative_slack_keeps_its_sign(self):
        self.assertEqual(flow.corner_slacks(case("flow_corners_negative.rpt"))["slow"][0], -0.1970)

    def test_missing_corner_fails(self):
        with self.assertRaises(MeasureError):
            flow.corner_slacks(case("flow_corners_missing.rpt"))
        with self.assertRaises(MeasureError):
            flow.worst_slacks({})

    def test_garbled_slack_fails(self):
        with self.assertRaises(MeasureError):
            flow.corner_slacks(case("flow_corners_garbled.rpt"))
        with self.assertRaises(MeasureError):
            flow.corner_slacks(case("flow_corners_garbled.rpt"), corners=("fast",))

    def test_repeated_corner_fails(self):
        with self.assertRaises(MeasureError):
            flow.corner_slacks(case("flow_corners.rpt") + case("flow_corners_missing.rpt"))


class DivSync(unittest.TestCase):
    def test_delay_counts_from_the_falling_edge(self):
        delays = flow.div_sync_delays(case("flow_corners.rpt"))
        self.assertAlmostEqual(delays["slow"], 2.74, places=6)
        self.assertAlmostEqual(delays["fast"], 1.11, places=6)

    def test_missing_path_fails(self):
        with self.assertRaises(MeasureError):
            flow.div_sync_delays(case("flow_corners_negative.rpt"))

    def test_rising_launch_fails(self):
        text = case("flow_corners.rpt").replace("clock ref_clk (fall edge)", "clock ref_clk (rise edge)")
        with self.assertRaises(MeasureError):
            flow.div_sync_delays(text)


class Violations(unittest.TestCase):
    def test_clean_route(self):
        log = case("flow_route_clean.log")
        self.assertEqual(flow.routing_violations(log, ""), 0)
        self.assertEqual(flow.antenna_violations(log), 0)

    def test_violations_are_counted(self):
        log = case("flow_route_left.log")
        self.assertEqual(flow.routing_violations(log, case("flow_route_left_drc.rpt")), 2)
        self.assertEqual(flow.antenna_violations(log), 1)

    def test_report_that_disagrees_fails(self):
        with self.assertRaises(MeasureError):
            flow.routing_violations(case("flow_route_left.log"), "")
        with self.assertRaises(MeasureError):
            flow.routing_violations(case("flow_route_clean.log"), case("flow_route_left_drc.rpt"))

    def test_stopped_route_fails(self):
        log = case("flow_route_stopped.log")
        with self.assertRaises(MeasureError):
            flow.antenna_violations(log)
        with self.assertRaises(MeasureError):
            flow.routing_violations("", "")

    def test_missing_report_fails(self):
        with self.assertRaises(MeasureError):
            flow.read(CASES / "flow_nokit.rpt")


if __name__ == "__main__":
    unittest.main()
