import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from tests.context import CASES
import cosim
from edges import MeasureError


class Wrapper(unittest.TestCase):
    def test_vectors_match_the_wrapper(self):
        text = cosim.WRAPPER.read_text()
        inputs = re.search(r"assign \{([^}]*)\} = inputs;", text).group(1)
        outputs = re.search(r"assign outputs = \{([^}]*)\};", text).group(1)
        self.assertEqual([name.strip() for name in inputs.split(",")],
                         ["ref_clk", "div_out", "rst_n", "slip", "addr", "wdata", "we"])
        self.assertEqual([name.strip() for name in outputs.split(",")],
                         ["en", "band", "strength", "inj_en", "ratio", "ipd_code", "pd_en", "preset", "div_sync",
                          "clk_en", "lock", "rdata"])
        self.assertEqual(len(cosim.INPUTS), 17)
        self.assertEqual(len(cosim.OUTPUTS), 22 + cosim.BAND_BITS)
        self.assertEqual(cosim.INPUTS[4:8], ["addr3", "addr2", "addr1", "addr0"])
        self.assertEqual(cosim.OUTPUTS[1], "band5")


class Deck(unittest.TestCase):
    def test_every_delay_and_threshold_is_set(self):
        text = "\n".join(cosim.lines(1.71))
        self.assertIn("in_low=0.855 in_high=0.855", text)
        self.assertIn("rise_delay=1e-11 fall_delay=1e-11", text)
        self.assertIn("delay=4e-10", text)
        self.assertIn("t_rise=1e-10 t_fall=1e-10", text)
        self.assertIn("out_high=1.71", text)
        self.assertIn("rlogic_pd_en drive_pd_en pd_en 1000", text)
        self.assertEqual(cosim.commands(), ["set xtrtol=7"])

    def test_node_order_follows_the_vectors(self):
        body = cosim.lines(1.8, sampled=("ref_clk", "div_out"), bridged=["preset", "lock"])
        instance = body[body.index(next(line for line in body if line.startswith("alogic [")))]
        nodes = instance[instance.index("[") + 1:instance.index("]")].split()
        self.assertEqual(nodes[:4], ["logic_ref_clk", "logic_div_out", "logic_rst_n", "logic_low"])
        self.assertEqual(len(nodes), 17)
        self.assertTrue(any(line.startswith("alogic_out [logic_preset logic_lock]") for line in body))

    def test_reset_from_an_analog_source(self):
        body = cosim.lines(1.8, sampled=("ref_clk", "div_out", "slip", "rst_n"), bridged=["lock"])
        instance = next(line for line in body if line.startswith("alogic ["))
        self.assertEqual(instance.split()[3], "logic_rst_n")
        port = next(line for line in body if line.startswith("alogic_port"))
        self.assertIn("[logic_rst_n_unused logic_addr3", port)
        sampler = next(line for line in body if line.startswith("alogic_in"))
        self.assertIn("[ref_clk div_out slip rst_n]", sampler)

    def test_unknown_ports_fail(self):
        with self.assertRaises(MeasureError):
            cosim.lines(1.8, sampled=("ref_in",))
        with self.assertRaises(MeasureError):
            cosim.lines(1.8, bridged=["lock_bit"])


class Stimulus(unittest.TestCase):
    def test_write_is_held_one_period(self):
        with tempfile.TemporaryDirectory() as folder:
            path = cosim.stimulus(Path(folder) / "registers.txt", 25e-9, [(105e-9, cosim.CONTROL, 0x04)])
            rows = [line.split() for line in path.read_text().splitlines()[1:]]
        self.assertEqual(rows[0], ["0", "0s", "0s", "0s", "1s", "0s"] + ["0s"] * 8 + ["0s"])
        self.assertEqual(rows[1][:2], ["2.5e-08", "1s"])
        self.assertEqual(rows[2], ["1.05e-07", "1s", "0s", "0s", "0s", "0s", "0s", "0s", "0s", "0s", "0s", "1s", "0s",
                                   "0s", "1s"])
        self.assertEqual(rows[3][0], "1.15e-07")
        self.assertEqual(rows[3][1:6], ["1s", "0s", "0s", "1s", "0s"])
        self.assertEqual(rows[3][-1], "0s")

    def test_writes_that_cannot_be_made_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "registers.txt"
            with self.assertRaises(MeasureError):
                cosim.stimulus(path, 25e-9, [(30e-9, cosim.CONTROL, 1)])
            with self.assertRaises(MeasureError):
                cosim.stimulus(path, 25e-9, [(100e-9, 16, 1)])
            with self.assertRaises(MeasureError):
                cosim.stimulus(path, 25e-9, [(100e-9, cosim.CONTROL, 256)])
            with self.assertRaises(MeasureError):
                cosim.stimulus(path, 0.1e-9)

    def test_write_lands_on_a_falling_edge(self):
        self.assertAlmostEqual(cosim.falling_edge(10e-9, 3), 45e-9, delta=1e-15)


class Preload(unittest.TestCase):
    def test_parameters(self):
        self.assertEqual(cosim.preload("LOCKED", 0, 34, restart=True),
                         dict(PRELOAD=7, PRELOAD_RATIO=0, PRELOAD_BAND=34, PRELOAD_TIMER=0, PRELOAD_RESTART=1))
        self.assertEqual(cosim.preload("LOAD", 3, 9, timer=10)["PRELOAD"], 3)

    def test_held_levels(self):
        locked = cosim.levels(cosim.preload("LOCKED", 0, 34, restart=True), 1.8)
        self.assertEqual([locked[name] for name in ("en", "preset", "pd_en", "clk_en", "lock", "div_sync")],
                         [1.8, 0.0, 1.8, 1.8, 1.8, 1.8])
        self.assertEqual([locked[f"band{bit}"] for bit in reversed(range(6))], [1.8, 0, 0, 0, 1.8, 0])
        self.assertEqual([locked[f"strength{bit}"] for bit in (2, 1, 0)], [1.8, 0, 0])
        self.assertEqual(locked["ipd_code1"] + locked["ipd_code0"] + locked["ratio1"] + locked["ratio0"], 0)
        load = cosim.levels(cosim.preload("LOAD", 1, 9), 1.71)
        self.assertEqual([load[name] for name in ("preset", "pd_en", "clk_en", "lock", "div_sync")], [1.71, 0, 0, 0, 0])
        self.assertEqual([load[name] for name in ("ratio1", "ratio0", "ipd_code1", "ipd_code0")], [0, 1.71, 0, 1.71])
        self.assertEqual([load[f"strength{bit}"] for bit in (2, 1, 0)], [1.71] * 3)

    def test_states_out_of_reach_fail(self):
        for arguments in (("TRACK", 0, 1), ("LOCKED", 4, 1), ("LOCKED", 0, 64), ("LOAD", 0, 1, 16)):
            with self.assertRaises(MeasureError):
                cosim.preload(*arguments)


class Dump(unittest.TestCase):
    def test_states_skip_other_registers(self):
        changes = cosim.vcd(CASES / "cosim_states_vcd.txt")
        found = cosim.states(changes)
        self.assertEqual([state for _, state in found], ["START", "SEARCH", "FAILED", "LOCKED", "LOST"])
        self.assertAlmostEqual(found[1][0], 20.4e-9, delta=1e-15)
        self.assertAlmostEqual(found[3][0], 80.4e-9, delta=1e-15)
        self.assertEqual([state for _, state in cosim.states(changes, since=61e-9)], ["LOCKED", "LOST"])

    def test_pulse_width_and_level(self):
        changes = cosim.vcd(CASES / "cosim_states_vcd.txt")
        [(rise, width)] = cosim.pulses(changes, "logic_div_sync")
        self.assertAlmostEqual(rise, 85.4e-9, delta=1e-15)
        self.assertAlmostEqual(width, 10e-9, delta=1e-15)
        self.assertEqual(cosim.level(changes, "logic_rdata7", 100e-9), "0")
        self.assertEqual(cosim.level(changes, "logic_rdata7", 101e-9), "1")
        self.assertEqual(cosim.word(changes, ["logic_rdata6", "logic_rdata5", "logic_rdata4"], 90e-9), 7)

    def test_code_beyond_the_states_fails(self):
        changes = {f"logic_rdata{bit}": [(0.0, "1")] for bit in (7, 6, 5, 4)}
        changes.update({f"logic_addr{bit}": [(0.0, "1" if bit == 1 else "0")] for bit in (3, 2, 1, 0)})
        with self.assertRaises(MeasureError):
            cosim.states(changes)

    def test_garbled_or_missing_dump_fails(self):
        with self.assertRaises(MeasureError):
            cosim.vcd(CASES / "cosim_garbled_vcd.txt")
        with self.assertRaises(MeasureError):
            cosim.vcd(CASES / "cosim_nokit_vcd.txt")
        with self.assertRaises(MeasureError):
            cosim.level({}, "logic_lock", 0.0)


class Outputs(unittest.TestCase):
    def setUp(self):
        self.changes = cosim.vcd(CASES / "cosim_locked_vcd.txt")

    def test_lock_bit_and_its_fall(self):
        self.assertEqual(cosim.lock_bit(self.changes, 60e-9), (1, None))
        bit, fell = cosim.lock_bit(self.changes, 90e-9)
        self.assertEqual(bit, 0)
        self.assertAlmostEqual(fell, 70.4e-9, delta=1e-15)

    def test_unknown_lock_bit_fails(self):
        with self.assertRaises(MeasureError):
            cosim.lock_bit(dict(self.changes, logic_lock=[(0.0, "x")]), 1e-9)
        with self.assertRaises(MeasureError):
            cosim.lock_bit(self.changes, 60e-9, "logic_locked")

    def test_edges_by_sense_and_start(self):
        self.assertAlmostEqual(cosim.edge(self.changes, "logic_div_sync", "fall"), 15.4e-9, delta=1e-15)
        self.assertAlmostEqual(cosim.edge(self.changes, "logic_lock", "fall", 3e-9), 70.4e-9, delta=1e-15)
        self.assertIsNone(cosim.edge(self.changes, "logic_div_sync", "rise", 3e-9))
        self.assertIsNone(cosim.edge(self.changes, "logic_lock", "fall", 71e-9))
        self.assertAlmostEqual(cosim.edge(self.changes, "logic_lock", "fall", 70.4e-9), 70.4e-9, delta=1e-15)
        with self.assertRaises(MeasureError):
            cosim.edge(self.changes, "logic_lock", "high")

    def test_state_at_a_time(self):
        self.assertEqual(cosim.state_at(self.changes, 60e-9), "LOCKED")
        self.assertEqual(cosim.state_at(self.changes, 75e-9), "LOST")
        self.assertEqual(cosim.state_at(self.changes, 85e-9), "START")
        with self.assertRaises(MeasureError):
            cosim.state_at(self.changes, 1e-9)

    def test_state_with_another_register_addressed_fails(self):
        changes = dict(self.changes, logic_addr0=[(0.0, "1")])
        with self.assertRaises(MeasureError):
            cosim.state_at(changes, 60e-9)


class Failures(unittest.TestCase):
    def test_cosim_messages_fail(self):
        for text in ("Instance: alogic   Message: Warning: mismatched XSPICE/co-simulator input counts: 17/0.",
                     "logic.vvp: Unable to open input file.", "logic.vvp: Program not runnable, 1 errors."):
            with self.assertRaises(MeasureError):
                cosim.check(text)
        cosim.check("Override trtol to 7 for xspice 'A' devices\n")

    def test_missing_compiler_fails(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch("shutil.which", return_value=None):
            with self.assertRaises(MeasureError):
                cosim.build(folder)


class Logic(unittest.TestCase):
    def test_locked_start_holds_until_a_slip(self):
        with tempfile.TemporaryDirectory() as folder:
            where = Path(folder)
            cosim.build(where, cosim.preload("LOCKED", 0, 34, restart=True))
            cosim.stimulus(where / cosim.STIMULUS, cosim.PRELOAD_RELEASE)
            cosim.ngspice(where, cosim.alone(1.8, None, 20, 12, checks=False), "alone")
            changes = cosim.vcd(where / "logic.vcd")
        found = cosim.states(changes, since=cosim.FIRST_EDGE)
        self.assertEqual([state for _, state in found], ["LOCKED", "LOST", "START"])
        lock = changes["logic_lock"]
        self.assertEqual([value for _, value in lock], ["0", "1", "0"])
        slip = cosim.FIRST_EDGE + 12.3 / cosim.REFERENCE
        self.assertLess(lock[1][0], cosim.FIRST_EDGE)
        self.assertGreater(lock[2][0], slip + 1 / cosim.REFERENCE)
        self.assertLess(lock[2][0], slip + 4 / cosim.REFERENCE)
        [(rise, width)] = cosim.pulses(changes, "logic_div_sync")
        self.assertLess(rise, cosim.FIRST_EDGE)
        self.assertAlmostEqual(rise + width, cosim.FIRST_EDGE + 0.5 / cosim.REFERENCE + cosim.OUTPUT_DELAY,
                               delta=0.2e-9)

    def test_short_track_steps_inside_the_settling_run(self):
        changes = {}
        with tempfile.TemporaryDirectory() as folder:
            for cycles in (16, 128):
                where = Path(folder) / str(cycles)
                cosim.build(where, {**cosim.preload("LOAD", 3, 9, timer=10), "TRACK_CYCLES": cycles})
                cosim.stimulus(where / cosim.STIMULUS, cosim.EARLIEST_RELEASE)
                cosim.ngspice(where, cosim.alone(1.8, None, 30, 200, checks=False), "alone")
                changes[cycles] = cosim.vcd(where / "logic.vcd")
        short = changes[16]
        self.assertEqual([state for _, state in cosim.states(short, since=cosim.FIRST_EDGE)],
                         ["LOAD", "RESTART", "TRACK", "DETECT"])
        release = cosim.FIRST_EDGE + 9 / cosim.REFERENCE + cosim.OUTPUT_DELAY
        self.assertAlmostEqual(cosim.edge(short, "logic_preset", "fall"), release, delta=0.1e-9)
        self.assertAlmostEqual(cosim.edge(short, "logic_pd_en", "rise"), release, delta=0.1e-9)
        self.assertAlmostEqual(cosim.edge(short, "logic_strength0", "fall"), release + 16 / cosim.REFERENCE,
                               delta=0.1e-9)
        self.assertEqual(cosim.state_at(changes[128], cosim.FIRST_EDGE + 29 / cosim.REFERENCE), "TRACK")


if __name__ == "__main__":
    unittest.main()
