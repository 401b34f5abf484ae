import unittest

import numpy as np

from tests.context import CASES
import edges
import loopmeas

RING = 1.2e9
PERIOD = 1 / RING


def bessel(order, argument):
    angle = np.linspace(0, np.pi, 20001)
    return np.trapezoid(np.cos(order * angle - argument * np.sin(angle)), angle) / np.pi


class Crossings(unittest.TestCase):
    def test_differential_stage_rises_where_plus_passes_minus(self):
        time = np.linspace(0, 5e-9, 50001)
        plus = 1.2 + 0.3 * np.sin(2 * np.pi * RING * (time - 100e-12))
        minus = 1.2 - 0.3 * np.sin(2 * np.pi * RING * (time - 100e-12))
        rises = loopmeas.stage_crossings(time, plus, minus)
        self.assertAlmostEqual(rises[0] * 1e12, 100, delta=0.1)
        swapped = loopmeas.stage_crossings(time, minus, plus)
        self.assertAlmostEqual((swapped[0] - rises[0]) * 1e12, PERIOD / 2 * 1e12, delta=0.1)

    def test_offsets_keep_their_sign(self):
        centres = np.arange(1, 6) * 5e-9
        late = loopmeas.injection_offsets(centres + 30e-12, centres, PERIOD)
        early = loopmeas.injection_offsets(centres - 50e-12 + 3 * PERIOD, centres, PERIOD)
        self.assertTrue(np.allclose(late * 1e12, 30))
        self.assertTrue(np.allclose(early * 1e12, -50))

    def test_garbled_waveform_fails(self):
        time = np.linspace(0, 1e-9, 11)
        with self.assertRaises(edges.MeasureError):
            loopmeas.stage_crossings(time, np.full(11, np.nan), np.zeros(11))


class BandSearch(unittest.TestCase):
    @staticmethod
    def bank(code):
        return 1.7e9 / (1 + 0.0441 * code)

    def test_picks_the_nearest_band(self):
        target = 1.2e9
        codes = np.arange(64)
        expected = int(codes[np.argmin(np.abs(self.bank(codes) - target))])
        chosen, measured = loopmeas.band_search(self.bank, target)
        self.assertEqual(chosen, expected)
        self.assertLessEqual(len(measured), 8)

    def test_nearer_band_below_and_above(self):
        # targets just past either side of the midpoint between bands 20 and 21
        middle = (self.bank(20) + self.bank(21)) / 2
        self.assertEqual(loopmeas.band_search(self.bank, middle + 1e6)[0], 20)
        self.assertEqual(loopmeas.band_search(self.bank, middle - 1e6)[0], 21)

    def test_ends_of_the_bank(self):
        self.assertEqual(loopmeas.band_search(self.bank, 2.0e9)[0], 0)
        self.assertEqual(loopmeas.band_search(self.bank, 0.3e9)[0], 63)

    def test_failed_measurement_fails(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.band_search(lambda code: float("nan"), 1.2e9)


class Secant(unittest.TestCase):
    @staticmethod
    def ring(voltage):
        return 1.25e9 * (1 - 0.4 * (voltage - 0.9) - 0.05 * (voltage - 0.9) ** 2)

    def test_finds_the_voltage(self):
        voltage, frequency = loopmeas.secant(self.ring, 1.2e9, 0.9, 0.95, 1e-5)
        self.assertAlmostEqual(frequency / 1.2e9, 1, delta=1e-5)
        self.assertAlmostEqual(voltage, 0.9 + 0.0997, delta=2e-3)

    def test_flat_response_fails(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.secant(lambda voltage: 1.0e9, 1.2e9, 0.9, 0.95, 1e-5)

    def test_too_few_steps_fail(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.secant(lambda voltage: 1e9 * np.exp(-3 * voltage), 1.2e9, 1.5, 1.4, 1e-9, steps=1)


class StartPhase(unittest.TestCase):
    def setUp(self):
        self.period = 1 / 1.21e9
        self.crossings = 0.37e-9 + np.arange(40) * self.period

    def test_start_offset_of_a_late_ring(self):
        centre = 20e-9
        nearest = self.crossings[np.argmin(np.abs(self.crossings - centre))]
        offset, period = loopmeas.start_offset(self.crossings, centre, 15e-12, centre - 150e-12)
        self.assertAlmostEqual(period * 1e12, self.period * 1e12, places=3)
        expected = edges.wrap(nearest - centre - 15e-12, self.period)
        self.assertAlmostEqual(offset * 1e12, float(expected) * 1e12, places=3)

    def test_first_edge_places_the_ring(self):
        for fraction in (0.42, -0.42):
            edge = loopmeas.first_edge(self.crossings, 30e-9, 160e-12, 15e-12, fraction, 12e-9)
            self.assertGreaterEqual(edge, 12e-9)
            self.assertLess(edge, 12e-9 + self.period)
            centre = edge + 160e-12
            offset, _ = loopmeas.start_offset(self.crossings, centre, 15e-12, centre)
            self.assertAlmostEqual(offset / self.period, fraction, places=6)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.start_offset(self.crossings[:2], 20e-9, 0.0, 20e-9)


class Settling(unittest.TestCase):
    def setUp(self):
        self.centres = np.arange(1, 601) * 5e-9
        self.arguments = dict(centred=20e-12, period=PERIOD, release=200e-9, span=200e-9,
                              tolerance=1e-12, least=36)

    def offsets(self, tau):
        return 20e-12 + 60e-12 * np.exp(-self.centres / tau)

    def test_fast_decay_settles_and_slow_does_not(self):
        self.assertTrue(loopmeas.settled(self.centres, self.offsets(150e-9), **self.arguments)[0])
        self.assertFalse(loopmeas.settled(self.centres, self.offsets(3e-6), **self.arguments)[0])

    def test_slipping_ring_is_not_settled(self):
        offsets = 20e-12 + np.full(self.centres.size, PERIOD / 3)
        self.assertFalse(loopmeas.settled(self.centres, offsets, **self.arguments)[0])

    def test_too_soon_after_release(self):
        early = self.centres < 500e-9
        verdict, end = loopmeas.settled(self.centres[early], self.offsets(50e-9)[early], **self.arguments)
        self.assertFalse(verdict)
        self.assertAlmostEqual(end * 1e9, 495, places=6)

    def test_missing_pulses_are_not_settled(self):
        keep = (self.centres < 2.7e-6) | (self.centres > 2.9e-6)
        verdict, _ = loopmeas.settled(self.centres[keep], self.offsets(150e-9)[keep], **self.arguments)
        self.assertFalse(verdict)

    def test_garbled_offsets_fail(self):
        offsets = self.offsets(150e-9)
        offsets[-3] = np.nan
        with self.assertRaises(edges.MeasureError):
            loopmeas.settled(self.centres, offsets, **self.arguments)


class Slips(unittest.TestCase):
    def setUp(self):
        self.centres = np.arange(1, 401) * 5e-9

    def drifting(self, rate):
        return edges.wrap(rate * self.centres, PERIOD)

    def test_counts_whole_cycles_either_way(self):
        # 2.5 ps a pulse for 400 pulses is 1000 ps, one slip at 1.2 GHz; 5 ps a pulse is two
        for sign in (1, -1):
            self.assertEqual(loopmeas.slips(self.centres, self.drifting(sign * 0.5e-3), PERIOD, 0.0), 1)
            self.assertEqual(loopmeas.slips(self.centres, self.drifting(sign * 1e-3), PERIOD, 0.0), 2)

    def test_locked_ring_with_ripple_does_not_slip(self):
        offsets = 0.4 * PERIOD * np.sin(2 * np.pi * self.centres / 40e-9)
        self.assertEqual(loopmeas.slips(self.centres, offsets, PERIOD, 0.0), 0)

    def test_only_after_the_given_time(self):
        offsets = self.drifting(1e-3)
        self.assertEqual(loopmeas.slips(self.centres, offsets, PERIOD, 1.0e-6), 1)
        self.assertEqual(loopmeas.slips(self.centres, offsets, PERIOD, 1.3e-6), 0)

    def test_garbled_or_unequal_input_fails(self):
        offsets = self.drifting(1e-3)
        offsets[10] = np.nan
        with self.assertRaises(edges.MeasureError):
            loopmeas.slips(self.centres, offsets, PERIOD, 0.0)
        with self.assertRaises(edges.MeasureError):
            loopmeas.slips(self.centres[:-1], self.drifting(1e-3), PERIOD, 0.0)


class FinalWindow(unittest.TestCase):
    def test_static_error_drift_and_worst(self):
        centres = np.arange(1, 101) * 5e-9
        offsets = 20e-12 - 12e-12 + 3e-12 * (centres - 100e-9) / 200e-9
        offsets[39] += 5e-12
        error, drift, worst = loopmeas.final_window(centres, offsets, 20e-12, PERIOD, 100e-9, 200e-9, 36)
        self.assertAlmostEqual(error * 1e12, -12 + 3 * 97.5 / 200 + 5 / 40, delta=0.01)
        self.assertAlmostEqual(drift * 1e12, 3, delta=0.3)
        self.assertAlmostEqual(worst * 1e12, 12, delta=0.2)

    def test_worst_in_either_order(self):
        centres = np.arange(40) * 5e-9
        offsets = np.zeros(40)
        offsets[3], offsets[30] = 9e-12, -15e-12
        first = loopmeas.final_window(centres, offsets, 0.0, PERIOD, 0.0, 200e-9, 36)[2]
        second = loopmeas.final_window(centres, offsets[::-1], 0.0, PERIOD, 0.0, 200e-9, 36)[2]
        self.assertAlmostEqual(first * 1e12, 15)
        self.assertAlmostEqual(second * 1e12, 15)

    def test_offsets_fold_around_a_centred_point_near_half_a_period(self):
        centres = np.arange(40) * 5e-9
        centred = -0.45 * PERIOD
        offsets = edges.wrap(centred + np.where(np.arange(40) % 2, 0.08, -0.08) * PERIOD + 4e-12, PERIOD)
        error, _, worst = loopmeas.final_window(centres, offsets, centred, PERIOD, 0.0, 200e-9, 36)
        self.assertAlmostEqual(error * 1e12, 4, delta=0.01)
        self.assertAlmostEqual(worst / PERIOD, 0.08 + 4e-12 / PERIOD, delta=1e-6)

    def test_empty_window_fails(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.final_window(np.arange(10) * 5e-9, np.zeros(10), 0.0, PERIOD, 1e-6, 200e-9, 36)


class Spur(unittest.TestCase):
    def setUp(self):
        self.time = np.sort(np.concatenate([np.linspace(0, 210e-9, 150001), np.linspace(3e-9, 208e-9, 70001)]))

    def modulated(self, *tones):
        phase = 2 * np.pi * 1.2e9 * self.time
        for frequency, depth in tones:
            phase = phase + depth * np.sin(2 * np.pi * frequency * self.time)
        return 0.9 + 0.9 * np.sin(phase)

    def measure(self, signal):
        return loopmeas.spur_dbc(self.time, signal, 5e-9, 20, 100e6, 1.2e9, 11)

    def test_phase_modulation_sideband(self):
        depth = 0.02
        expected = 20 * np.log10(bessel(1, depth) / bessel(0, depth))
        self.assertAlmostEqual(self.measure(self.modulated((200e6, depth))), expected, delta=0.05)
        self.assertAlmostEqual(expected, -40.0, delta=0.01)

    def test_largest_sideband_in_either_order(self):
        one = self.measure(self.modulated((100e6, 0.01), (300e6, 0.04)))
        other = self.measure(self.modulated((100e6, 0.04), (300e6, 0.01)))
        expected = 20 * np.log10(0.02)
        self.assertAlmostEqual(one, expected, delta=0.1)
        self.assertAlmostEqual(other, expected, delta=0.1)

    def test_clean_carrier_is_far_down(self):
        self.assertLess(self.measure(self.modulated()), -80)

    def test_one_order_alone(self):
        signal = self.modulated((200e6, 0.04))
        found = loopmeas.spur_dbc(self.time, signal, 5e-9, 20, 100e6, 1.2e9, 11, only=2)
        self.assertAlmostEqual(found, 20 * np.log10(bessel(1, 0.04) / bessel(0, 0.04)), delta=0.05)
        self.assertLess(loopmeas.spur_dbc(self.time, signal, 5e-9, 20, 100e6, 1.2e9, 11, only=1), -80)

    def test_short_data_fail(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.spur_dbc(self.time, self.modulated(), 50e-9, 20, 100e6, 1.2e9, 11)


class Power(unittest.TestCase):
    def test_mean_of_a_square_current(self):
        time = np.sort(np.concatenate([np.linspace(0, 100e-9, 2001), np.linspace(10e-9, 20e-9, 977)]))
        current = np.where((time % 10e-9) < 2.5e-9, 5e-3, 1e-3)
        self.assertAlmostEqual(loopmeas.mean_power(time, current, 10e-9, 90e-9, 1.8) * 1e3, 3.6, delta=0.02)

    def test_data_must_cover_the_window(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(edges.MeasureError):
            loopmeas.mean_power(time, np.ones(101), 5e-9, 20e-9, 1.8)


class Files(unittest.TestCase):
    def test_loop_waveforms_read(self):
        time, signals = edges.load(CASES / "loop_segment.txt", ["ring_p", "ring_n", "pulse", "slip"])
        rises = loopmeas.stage_crossings(time, signals["ring_p"], signals["ring_n"])
        centres, widths = edges.pulse_centres(time, signals["pulse"], 0.9)
        offsets = loopmeas.injection_offsets(rises, centres, PERIOD)
        self.assertAlmostEqual(widths[0] * 1e12, 300, delta=1)
        self.assertTrue(np.allclose(offsets * 1e12, -40, atol=0.5))

    def test_garbled_waveforms_fail(self):
        with self.assertRaises(edges.MeasureError):
            edges.load(CASES / "loop_garbled.txt", ["ring_p", "ring_n", "pulse", "slip"])


class Drift(unittest.TestCase):
    def test_three_picoseconds_of_drift_is_not_settled(self):
        centres = np.arange(1, 601) * 5e-9
        offsets = 20e-12 + 3e-12 * centres / 200e-9
        verdict, _ = loopmeas.settled(centres, offsets, 20e-12, PERIOD, 200e-9, 200e-9, 1e-12, 36)
        self.assertFalse(verdict)
        still = np.full(centres.size, 23e-12)
        self.assertTrue(loopmeas.settled(centres, still, 20e-12, PERIOD, 200e-9, 200e-9, 1e-12, 36)[0])


class Centred(unittest.TestCase):
    def test_steady_tail_and_its_fold(self):
        centres = np.arange(20) * 5e-9
        offsets = edges.wrap(0.49 * PERIOD + 150e-12 * 0.5 ** np.arange(20) + np.where(np.arange(20) % 2, 0.3e-12, -0.3e-12),
                             PERIOD)
        centred = loopmeas.centred(centres, offsets, PERIOD, 60e-9, 2e-12, 4)
        alternating = edges.wrap(20e-12 + np.where(np.arange(20) % 2, 4e-12, -4e-12), PERIOD)
        self.assertAlmostEqual(loopmeas.centred(centres, alternating, PERIOD, 60e-9, 2e-12, 4) * 1e12, 20, delta=0.01)
        self.assertAlmostEqual(edges.wrap(centred - 0.49 * PERIOD, PERIOD) * 1e12, 0, delta=0.1)

    def test_unsettled_or_short_tail_fails(self):
        centres = np.arange(20) * 5e-9
        with self.assertRaises(edges.MeasureError):
            loopmeas.centred(centres, 30e-12 * np.arange(20) / 20, PERIOD, 60e-9, 2e-12, 4)
        with self.assertRaises(edges.MeasureError):
            loopmeas.centred(centres, np.zeros(20), PERIOD, 70e-9, 2e-12, 4)


class Pull(unittest.TestCase):
    def track(self, pull, start):
        errors = [start]
        for _ in range(12):
            errors.append(errors[-1] - pull * PERIOD / (2 * np.pi) * np.sin(2 * np.pi * errors[-1] / PERIOD))
        return np.array(errors)

    def test_adler_steps_give_their_pull_either_side(self):
        for start in (0.3 * PERIOD, -0.2 * PERIOD):
            self.assertAlmostEqual(loopmeas.pull_fraction(self.track(0.45, start), PERIOD), 0.45, delta=1e-6)
        self.assertAlmostEqual(loopmeas.pull_fraction(self.track(0.9, 0.1 * PERIOD), PERIOD), 0.9, delta=1e-6)

    def test_start_near_centre_uses_the_larger_errors(self):
        # 1.5 ps at the start: under the 2 ps floor, so the floor drops to a quarter of it
        for start in (1.5e-12, -1.5e-12):
            self.assertAlmostEqual(loopmeas.pull_fraction(self.track(0.3, start), PERIOD), 0.3, delta=1e-3)

    def test_pushing_or_settled_track_fails(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.pull_fraction(self.track(-0.3, 0.1 * PERIOD), PERIOD)
        with self.assertRaises(edges.MeasureError):
            loopmeas.pull_fraction(np.full(10, 1e-13), PERIOD)

    def test_fold(self):
        self.assertTrue(np.allclose(loopmeas.fold([0.2, 0.7, -0.6, 3.1]), [0.2, -0.3, 0.4, 0.1]))


class Placement(unittest.TestCase):
    marks = 1e-9 + PERIOD * np.arange(40)

    def test_pulses_every_nth_crossing_moved_and_led(self):
        pulses = loopmeas.placed_pulses(self.marks, 4, 3, 6, 20e-12, 70e-12)
        self.assertTrue(np.allclose((pulses - self.marks[[4, 10, 16]]) * 1e12, -50))
        self.assertAlmostEqual((pulses[1] - pulses[0]) * 1e9, 6 * PERIOD * 1e9)

    def test_too_few_crossings_fail(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.placed_pulses(self.marks, 30, 3, 6, 0.0, 70e-12)
        with self.assertRaises(edges.MeasureError):
            loopmeas.placed_pulses(self.marks, -1, 3, 6, 0.0, 70e-12)


class DelayFrom(unittest.TestCase):
    def test_latest_mark_before_each_edge(self):
        marks = np.array([0.0, 5e-9, 10e-9])
        self.assertAlmostEqual(loopmeas.delay_from([5.6e-9, 10.8e-9], marks) * 1e12, 700)
        # the marks' order does not matter, and a later mark takes over
        self.assertAlmostEqual(loopmeas.delay_from([5.6e-9, 10.8e-9], marks[::-1]) * 1e12, 700)

    def test_edge_before_any_mark_or_nothing_fails(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.delay_from([1e-9], [2e-9])
        with self.assertRaises(edges.MeasureError):
            loopmeas.delay_from([], [2e-9])
        with self.assertRaises(edges.MeasureError):
            loopmeas.delay_from([np.nan], [2e-9])


class RiseTime(unittest.TestCase):
    def test_ramp_of_known_rise(self):
        time = np.linspace(0, 10e-9, 10001)
        signal = 1.8 * np.clip((time - 2e-9) / 100e-12, 0, 1) * (time < 6e-9)
        self.assertAlmostEqual(loopmeas.rise_time(time, signal, 1.8, 1e-9) * 1e12, 60, delta=1)
        self.assertAlmostEqual(loopmeas.rise_time(time, 2 * signal, 3.6, 1e-9) * 1e12, 60, delta=1)

    def test_no_rise_after_the_time_fails(self):
        time = np.linspace(0, 10e-9, 10001)
        signal = 1.8 * np.clip((time - 2e-9) / 100e-12, 0, 1)
        with self.assertRaises(edges.MeasureError):
            loopmeas.rise_time(time, signal, 1.8, 3e-9)


class InitialSolution(unittest.TestCase):
    def test_node_levels_without_branches(self):
        levels = loopmeas.initial_solution((CASES / "detector_initial.txt").read_text())
        self.assertEqual(levels, {"vdd": 1.8, "xbias.enb": 6.22037e-07, "ring_p": 0.99, "xring.xstage1.tail": 0.213456})

    def test_missing_or_garbled_table_fails(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.initial_solution("Note: no transient here\n")
        text = (CASES / "detector_initial.txt").read_text().replace("0.99", "0.99 volts")
        with self.assertRaises(edges.MeasureError):
            loopmeas.initial_solution(text)
        with self.assertRaises(edges.MeasureError):
            loopmeas.initial_solution("Initial Transient Solution\n----\n\nNode Voltage\n---- -------\nvdd one\n")


class Count(unittest.TestCase):
    def setUp(self):
        self.time = np.linspace(0, 110e-9, 110001)
        self.low = np.zeros(self.time.size)

    def divided(self, frequency):
        return 1.8 * ((self.time * frequency) % 1 < 0.5)

    def test_right_count_with_slip_low(self):
        found = loopmeas.divided_count(self.time, self.divided(100e6), self.low, 1.8, 20e-9, 100e-9, 100e6, 1e-3)
        self.assertAlmostEqual(found["frequency"] / 1e6, 100, delta=0.01)
        self.assertTrue(found["right"])

    def test_slip_flag_high_or_wrong_rate_is_wrong(self):
        slip = np.where(self.time > 60e-9, 1.8, 0.0)
        self.assertFalse(loopmeas.divided_count(self.time, self.divided(100e6), slip, 1.8, 20e-9, 100e-9, 100e6, 1e-3)["right"])
        self.assertFalse(loopmeas.divided_count(self.time, self.divided(120e6), self.low, 1.8, 20e-9, 100e-9, 100e6, 1e-3)["right"])

    def test_empty_window_fails(self):
        with self.assertRaises(edges.MeasureError):
            loopmeas.divided_count(self.time, self.low, self.low, 1.8, 20e-9, 100e-9, 100e6, 1e-3)


class Correction(unittest.TestCase):
    def track(self, shape):
        centres = 10e-9 + 0.7e-9 + np.arange(20) * 5e-9
        return centres, 5e-12 + shape(centres - 10e-9)

    def judge(self, centres, offsets):
        return loopmeas.correction(centres, offsets, 5e-12, PERIOD, 10e-9, 100e6, range(2, 10), 0.5e-12)

    def test_approach_is_right_and_departure_wrong_either_way(self):
        for sign in (1, -1):
            approach = self.judge(*self.track(lambda t: sign * 40e-12 * np.exp(-t / 30e-9)))
            self.assertTrue(approach["right"])
            self.assertAlmostEqual(approach["largest"] * 1e12, 40 * (np.exp(-2 / 3) - np.exp(-1)), delta=1)
            departure = self.judge(*self.track(lambda t: sign * 2e-12 * np.exp(t / 30e-9)))
            self.assertFalse(departure["right"])
            self.assertAlmostEqual(departure["last"], departure["largest"])

    def test_start_transient_that_comes_to_rest_is_right(self):
        self.assertTrue(self.judge(*self.track(lambda t: -60e-12 * np.exp(-((t - 40e-9) / 30e-9) ** 2)))["right"])

    def test_still_track_is_right(self):
        self.assertTrue(self.judge(*self.track(lambda t: 0 * t))["right"])

    def test_scatter_at_rest_is_right_though_its_last_step_is_largest(self):
        means = np.array([0.0, 0.4, -0.6, 0.5, -0.3, 0.2, -0.5, 1.8]) * 1e-12
        found = self.judge(*self.track(lambda t: means[np.clip(((t - 10e-9) // 10e-9).astype(int) - 1, 0, 7)]))
        self.assertAlmostEqual(found["last"], found["largest"])
        self.assertTrue(found["right"])

    def test_slow_departure_is_wrong(self):
        # a loop rate of 1 MHz: the distance grows 1.65 times over the 80 ns window
        departure = self.judge(*self.track(lambda t: 10e-12 * np.exp(t / 160e-9)))
        self.assertFalse(departure["right"])
        self.assertTrue(departure["one_way"])
        self.assertAlmostEqual(departure["last"] * 1e12, 10 * (np.exp(95 / 160) - np.exp(85 / 160)), delta=0.05)

    def test_short_or_garbled_track_fails(self):
        centres, offsets = self.track(lambda t: 0 * t)
        with self.assertRaises(edges.MeasureError):
            loopmeas.correction(centres, offsets, 5e-12, PERIOD, 10e-9, 100e6, range(2, 5), 0.5e-12)
        offsets[7] = np.nan
        with self.assertRaises(edges.MeasureError):
            self.judge(centres, offsets)
        with self.assertRaises(edges.MeasureError):
            self.judge(centres[:8], offsets[:8])


class Lock(unittest.TestCase):
    def test_every_condition_counts(self):
        self.assertTrue(loopmeas.locked(True, True, True, 20e-12, PERIOD))
        for case in ((False, True, True, 20e-12), (True, False, True, 20e-12), (True, True, False, 20e-12),
                     (True, True, True, 0.3 * PERIOD), (True, None, None, None)):
            with self.subTest(case):
                self.assertFalse(loopmeas.locked(*case, PERIOD))

    def test_unlocked_figures_are_nan(self):
        self.assertTrue(np.isnan(loopmeas.unless_unlocked(False, 12.0)))
        self.assertEqual(loopmeas.unless_unlocked(True, 12.0), 12.0)
        with self.assertRaises(edges.MeasureError):
            loopmeas.unless_unlocked(True, None)


if __name__ == "__main__":
    unittest.main()
