import tempfile
import unittest

import numpy as np

from tests.context import CASES, ROOT
import blocks
import ngspice
from edges import MeasureError

SMALL = CASES / "top_small.sp"


class Top(unittest.TestCase):
    def test_continuation_lines_are_joined(self):
        ports, instances, wires = blocks.parse(SMALL)
        self.assertEqual(ports, ["vdd", "vss", "ref_in", "en", "clk_out", "div_out", "slip"])
        self.assertEqual(instances["ring"].nodes[-2:], ["ring_p", "ring_n"])
        self.assertEqual([wire.name for wire in wires], ["cpulse", "cring_p", "cdiv_out"])

    def test_subset_gets_the_top_lines_and_absent_loads(self):
        lines = blocks.blocks(["ring", "outbuf"], path=SMALL)
        self.assertEqual(lines[0], "xring vdd 0 vctrl pulse pulse_b ring_p ring_n ring")
        self.assertIn("cring_p ring_p 0 3f $ wire estimate: ring to outbuf, abutted", lines)
        self.assertIn("cpulse pulse 0 15f $ wire estimate: pulsegen to both injectors, 100 um", lines)
        self.assertIn("cdivider_clk_ring clk_ring 0 4f", lines)
        self.assertFalse(any(line.startswith("cdiv_out") for line in lines))
        self.assertFalse(any(line.startswith("cring_") and "pulse" in line for line in lines))

    def test_present_block_carries_no_estimate_of_itself(self):
        lines = blocks.blocks(["ring", "outbuf", "divider"], path=SMALL)
        self.assertFalse(any(line.startswith("cdivider_") for line in lines))
        self.assertIn("clogic_div_out div_out 0 5f", lines)
        self.assertIn("cdiv_out div_out 0 8f", lines)

    def test_own_supply(self):
        lines = blocks.blocks(["ring", "outbuf"], supplies={"ring": "vdd_ring"}, path=SMALL)
        self.assertTrue(lines[0].startswith("xring vdd_ring 0 "))
        self.assertTrue(lines[1].startswith("xoutbuf vdd 0 "))

    def test_whole_top_on_its_ports(self):
        lines = blocks.top(path=SMALL)
        self.assertEqual(lines[0], "xilcm vdd 0 ref_in en clk_out div_out slip ilcm")
        self.assertIn("clogic_slip slip 0 5f", lines)
        self.assertFalse(any("ref_clk" in line for line in lines))

    def test_project_top_has_every_block(self):
        _, instances, _ = blocks.parse(ROOT / "circuits" / "ilcm.sp")
        self.assertLessEqual({"bias", "pulsegen", "ring", "outbuf", "divider", "detector", "filter"}, set(instances))

    def test_inner_nets_leave_out_ports(self):
        nets = blocks.inner_nets("detector")
        self.assertIn("vi", nets)
        self.assertFalse({"vdd", "vss", "ipd", "pd_en"} & set(nets))
        self.assertIn("zero", blocks.inner_nets("filter"))
        with self.assertRaises(MeasureError):
            blocks.inner_nets("nosuchblock")

    def test_unknown_block_fails(self):
        with self.assertRaises(MeasureError):
            blocks.blocks(["ring", "nosuchblock"], path=SMALL)

    def test_garbled_or_missing_top_fails(self):
        for name in ("top_garbled.sp", "top_missing.sp", "no_such_file.sp"):
            with self.subTest(name), self.assertRaises(MeasureError):
                blocks.parse(CASES / name)


class Controls(unittest.TestCase):
    def test_codes_are_msb_first(self):
        lines = blocks.controls(1200, band=41, strength=4)
        self.assertIn("vband5 band5 0 {vdd*1}", lines)
        self.assertIn("vband4 band4 0 {vdd*0}", lines)
        self.assertIn("vband0 band0 0 {vdd*1}", lines)
        self.assertIn("vstrength2 strength2 0 {vdd*1}", lines)
        self.assertIn("vstrength0 strength0 0 {vdd*0}", lines)
        self.assertIn("vratio1 ratio1 0 {vdd*1}", lines)
        low = blocks.controls(600)
        self.assertIn("vratio1 ratio1 0 {vdd*0}", low)
        self.assertIn("vipd_code0 ipd_code0 0 {vdd*0}", low)

    def test_switching_control(self):
        lines = blocks.controls(600, preset=[(0, 1), (200e-9, 0)])
        self.assertIn("vpreset preset 0 pwl(0 {vdd*1} 2e-07 {vdd*1} 2.001e-07 {vdd*0})", lines)

    def test_bad_settings_fail(self):
        for settings in (dict(band=64), dict(strength=-1), dict(nosuch=1), dict(inj_en=2)):
            with self.subTest(settings), self.assertRaises(MeasureError):
                blocks.controls(1200, **settings)
        with self.assertRaises(MeasureError):
            blocks.controls(900)


class Reference(unittest.TestCase):
    def test_step_moves_later_edges_only(self):
        times = blocks.reference_edges(20e-9, 60e-9, step_time=35e-9, step=100e-12)
        self.assertTrue(np.allclose(times[:4] * 1e9, [20, 25, 30, 35.1]))
        self.assertAlmostEqual((times[5] - times[4]) * 1e9, 5)
        early = blocks.reference_edges(20e-9, 60e-9, step_time=35e-9, step=-100e-12)
        self.assertAlmostEqual(early[3] * 1e9, 34.9)

    def test_source_through_fifty_ohm(self):
        lines = blocks.reference(20e-9)
        self.assertIn("rref ref_source ref_in 50", lines)
        self.assertIn("pulse(0 {vdd} 2e-08 1e-10 1e-10 4.9e-09 1e-08)", lines[0])

    def test_step_too_large_or_without_stop_fails(self):
        with self.assertRaises(MeasureError):
            blocks.reference(20e-9, stop=60e-9, step_time=35e-9, step=5e-9)
        with self.assertRaises(MeasureError):
            blocks.reference(20e-9, step_time=35e-9, step=100e-12)


class Fit(unittest.TestCase):
    def tuned(self, response):
        voltages = [0.90, 0.92, 0.95, 0.97]
        return dict(vctrl=0.97, frequency=1.2e9, points=[(v, 1.2e9 + response(v - 0.97)) for v in voltages])

    def test_gain_and_curvature_of_a_falling_ring(self):
        gain, curvature = blocks.fit(self.tuned(lambda dv: -600e6 * dv + 1.5e9 * dv ** 2))
        self.assertAlmostEqual(gain / 1e6, -600, delta=0.1)
        self.assertAlmostEqual(curvature / 1e9, 1.5, delta=0.01)

    def test_curvature_that_turns_over_is_dropped(self):
        gain, curvature = blocks.fit(self.tuned(lambda dv: -600e6 * dv - 3e9 * dv ** 2))
        self.assertEqual(curvature, 0.0)
        self.assertLess(gain, 0)

    def test_rising_ring_fails(self):
        with self.assertRaises(MeasureError):
            blocks.fit(self.tuned(lambda dv: 500e6 * dv))


class Centring(unittest.TestCase):
    def test_nets_go_inside_the_top_but_its_ports_and_the_bench_nets(self):
        levels = blocks.in_top({"ring_p": 0.9, "xring.tail": 0.2, "div_out": 0.0, "ref_source": 0.0, "vdd": 1.8},
                               path=SMALL)
        self.assertEqual(levels, {"xilcm.ring_p": 0.9, "xilcm.xring.tail": 0.2, "div_out": 0.0, "ref_source": 0.0,
                                  "vdd": 1.8})

    def test_divided_edges_follow_the_counted_crossings(self):
        centre = dict(counted_rise=3.2e-9, counted_fall=3.25e-9, ref_pd=dict(delay=1.3e-9, high=5e-9, edge=50e-12))
        found = blocks.path_figures(centre, dict(rise=0.6e-9, fall=0.62e-9, edge=55e-12))
        self.assertAlmostEqual(found["div_out"]["delay"] * 1e12, 3800)
        self.assertAlmostEqual(found["div_out"]["high"] * 1e12, 5070)
        self.assertIs(found["ref_pd"], centre["ref_pd"])

    def test_reference_changes_level_at_each_time(self):
        self.assertEqual(blocks.edge_pwl([1e-9, 3e-9], 1.8), "0 0 1e-09 0 1.1e-09 1.8 3e-09 1.8 3.1e-09 0")


class Holds(unittest.TestCase):
    # a node on capacitors alone, charged by 1 uA from 1 ns on
    DECK = ("* held node\n.subckt cell a\nr1 a inner 10k\nc1 inner 0 1p\nc2 a 0 1p\n.ends\nxcell node cell\n"
            "iin 0 node pwl(0 0 1n 0 1.01n 1u)\n")

    def simulate(self, levels, released):
        deck = self.DECK + "\n".join(blocks.holds(levels)) + "\n"
        with tempfile.TemporaryDirectory() as where, ngspice.Session(deck, where) as session:
            session.command(blocks.OPERATING_POINT, "stop when time > 1e-12", "tran 10p 3n")
            start = session.value("v(xcell.inner)[0]"), session.value("v(node)[0]")
            session.command(*blocks.release(released), "delete all", "resume")
            return start, session.value("v(node)[length(time)-1]")

    def test_level_holds_through_the_operating_point(self):
        (inner, node), _ = self.simulate({"xcell.inner": "0.7", "node": "0.4"}, [])
        self.assertAlmostEqual(inner, 0.7, delta=1e-3)
        self.assertAlmostEqual(node, 0.4, delta=1e-3)

    def test_released_node_integrates(self):
        levels = {"xcell.inner": "0.4", "node": "0.4"}
        _, held = self.simulate(levels, [])
        _, free = self.simulate(levels, ["node", "xcell.inner"])
        self.assertAlmostEqual(held, 0.4, delta=1e-3)
        # 2 fC onto about 1.2 pF after 2 ns, the 10 kohm against the inner 1 pF barely sharing it
        self.assertGreater(free - 0.4, 1.0e-3)
        self.assertLess(free - 0.4, 2.1e-3)

    def test_names_are_flat(self):
        self.assertEqual(blocks.holds({"xilcm.vctrl": "0.9"}),
                         ["vhold_xilcm_vctrl hold_xilcm_vctrl 0 0.9",
                          "ghold_xilcm_vctrl 0 xilcm.vctrl hold_xilcm_vctrl xilcm.vctrl 1"])
        self.assertEqual(blocks.release(["xilcm.vctrl"]), ["alter @ghold_xilcm_vctrl[gain] = 0"])


class Trim(unittest.TestCase):
    @staticmethod
    def ring(vctrl):
        return 1.2e9 - 650e6 * (vctrl - 0.95)

    def test_secant_lands_on_a_linear_ring(self):
        points = [(0.90, self.ring(0.90))]
        first = blocks.trim_step(points, 1.21e9, -574e6)
        self.assertAlmostEqual(first, 0.90 + (1.21e9 - self.ring(0.90)) / -574e6, places=9)
        points.append((first, self.ring(first)))
        self.assertAlmostEqual(blocks.trim_step(points, 1.21e9, -574e6), 0.95 - 10e6 / 650e6, places=9)

    def test_implausible_slope_keeps_the_fitted_gain(self):
        for second in (1.25e9, 1.0e9):
            with self.subTest(second=second):
                points = [(0.90, 1.23e9), (0.91, second)]
                self.assertAlmostEqual(blocks.trim_step(points, 1.2e9, -600e6), 0.91 + (1.2e9 - second) / -600e6,
                                       places=9)

    def test_no_point_fails(self):
        with self.assertRaises(MeasureError):
            blocks.trim_step([], 1.2e9, -600e6)


if __name__ == "__main__":
    unittest.main()
