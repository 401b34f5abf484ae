import math
import unittest

import numpy as np

from tests.context import CASES, ROOT
import sys
sys.path.insert(0, str(ROOT / "model"))
import fit
from edges import MeasureError


class Bank(unittest.TestCase):
    def test_period_is_linear_between_measured_bands(self):
        table = fit.bank_table({0: 2e9, 63: 0.5e9})
        self.assertAlmostEqual(fit.bank_frequency(table, 21), 1e9, delta=1)
        self.assertAlmostEqual(fit.bank_frequency(table, 0), 2e9, delta=1)

    def test_table_without_the_last_band_fails(self):
        with self.assertRaises(MeasureError):
            fit.bank_table({0: 2e9, 40: 0.8e9})

    def test_faster_higher_band_fails(self):
        with self.assertRaises(MeasureError):
            fit.bank_table({0: 2e9, 30: 1.0e9, 31: 1.1e9, 63: 0.5e9})

    def test_search_brackets_the_target(self):
        table = fit.bank_table({0: 2e9, 63: 0.5e9})
        code = fit.band_search(lambda code: fit.bank_frequency(table, code), 1.2e9)
        frequency = fit.bank_frequency(table, code)
        neighbours = [fit.bank_frequency(table, code + step) for step in (-1, 1)]
        self.assertTrue(all(abs(frequency - 1.2e9) <= abs(other - 1.2e9) for other in neighbours))


class Tuning(unittest.TestCase):
    def test_cubic_is_recovered(self):
        law = (-0.4, 0.2, 0.1)
        voltages = np.array([0.4, 0.65, 0.85, 0.95, 1.15, 1.4])
        ratios = fit.tuning_ratio(law, voltages, 0.9)
        found = fit.tuning_law(voltages, ratios, 0.9)
        self.assertTrue(np.allclose(found, law, atol=1e-9))

    def test_two_points_fail(self):
        with self.assertRaises(MeasureError):
            fit.tuning_law([0.8, 1.0], [1.04, 0.96], 0.9)


class Injection(unittest.TestCase):
    def track(self, pull, centre, drift, start, pulses=6, fall=None, split=0.0, first=fit.RISING):
        """Offsets through the injection map, pulses alternating from the first edge; fall and split
        give the falling-edge pull and its centre less the rising-edge one."""
        fall = pull if fall is None else fall
        offsets, edges_of = [start], [first]
        for _ in range(pulses - 1):
            edge = 1 - edges_of[-1]
            level, middle = (fall, centre + split) if edge == fit.FALLING else (pull, centre)
            offsets.append(middle + float(fit.after_pulse(offsets[-1] - middle + drift, level)))
            edges_of.append(edge)
        return drift, np.array(offsets), np.array(edges_of)

    def test_small_pull_follows_adler(self):
        pull, drift = 0.02, 0.001
        theta = fit.steady_offset(pull, drift)
        self.assertAlmostEqual(math.sin(2 * math.pi * theta), 2 * math.pi * drift / pull, delta=0.01)
        self.assertGreater(theta, 0)
        self.assertAlmostEqual(fit.steady_offset(pull, -drift), -theta, places=9)

    def test_drift_beyond_the_pull_is_not_held(self):
        self.assertTrue(math.isnan(fit.steady_offset(0.1, 0.05)))

    def test_map_is_recovered(self):
        for pull in (0.4, 0.9, 2.2):
            tracks = [self.track(pull, 0.02, 0.03, -0.05), self.track(pull, 0.02, -0.03, 0.08)]
            found = fit.fit_map(fit.pairs_from(tracks))
            self.assertAlmostEqual(found["pull"], pull, delta=1e-3 * pull)
            self.assertAlmostEqual(found["fall_ratio"], 1.0, delta=1e-3)
            self.assertAlmostEqual(found["centre"], 0.02, delta=1e-4)

    def test_edges_are_told_apart_both_ways(self):
        for rise, fall in ((0.3, 0.45), (0.45, 0.3)):
            tracks = [self.track(rise, 0.01, 0.03, -0.05, fall=fall, split=0.004),
                      self.track(rise, 0.01, -0.03, 0.08, fall=fall, split=0.004, first=fit.FALLING),
                      self.track(rise, 0.01, 0.0, -0.06, fall=fall, split=0.004)]
            found = fit.fit_map(fit.pairs_from(tracks))
            self.assertAlmostEqual(found["pull_rise"], rise, delta=1e-3)
            self.assertAlmostEqual(found["pull_fall"], fall, delta=1e-3)
            self.assertAlmostEqual(found["fall_ratio"], fall / rise, delta=1e-2)
            self.assertAlmostEqual(found["split"], 0.004, delta=1e-4)
            self.assertAlmostEqual(found["pull"], (rise + fall) / 2, delta=1e-3)

    def test_one_pull_for_both_edges(self):
        tracks = [self.track(0.3, 0.0, 0.03, -0.05, fall=0.5), self.track(0.3, 0.0, -0.03, 0.08, fall=0.5)]
        found = fit.fit_map(fit.pairs_from(tracks), per_edge=False)
        self.assertEqual(found["fall_ratio"], 1.0)
        self.assertTrue(0.3 < found["pull"] < 0.5)

    def test_swapped_detuning_is_not_fitted(self):
        tracks = [self.track(0.5, 0.0, 0.03, -0.05), self.track(0.5, 0.0, -0.03, 0.08)]
        swapped = [(-drift, offsets, edges_of) for drift, offsets, edges_of in tracks]
        try:
            found = fit.fit_map(fit.pairs_from(swapped))
        except MeasureError:
            return
        self.assertGreater(abs(found["pull"] - 0.5), 0.1)

    def test_one_sided_or_short_tracks_fail(self):
        with self.assertRaises(MeasureError):
            fit.fit_map(fit.pairs_from([self.track(0.5, 0.0, 0.03, -0.05), self.track(0.5, 0.0, 0.01, 0.08)]))
        with self.assertRaises(MeasureError):
            fit.fit_map(fit.pairs_from([self.track(0.5, 0.0, 0.03, -0.05, 3), self.track(0.5, 0.0, -0.03, 0.08, 3)]))

    def test_garbled_track_fails(self):
        drift, offsets, edges_of = self.track(0.5, 0.0, 0.03, -0.05)
        offsets[2] = float("nan")
        with self.assertRaises(MeasureError):
            fit.fit_map(fit.pairs_from([(drift, offsets, edges_of), self.track(0.5, 0.0, -0.03, 0.08)]))
        with self.assertRaises(MeasureError):
            fit.pairs_from([(drift, offsets, edges_of[:-1])])

    def test_pull_in_and_strength_changes_are_left_out(self):
        plan = [(4, -0.01, 0), (4, 0.01, 0), (4, -0.01, 0), (7, 0.03, 0), (7, -0.03, 0), (7, 0.03, 0)]
        wild = np.array([0.3, -0.2, 0.4, -0.1, 0.25])
        alternate = np.arange(5) % 2
        runs = [(wild, alternate), self.track(0.8, 0.01, 0.06, -0.05, fall=0.6)[1:],
                self.track(0.8, 0.01, -0.06, 0.05, fall=0.6, first=fit.FALLING)[1:], (wild, alternate),
                self.track(1.6, 0.01, -0.18, 0.03)[1:], self.track(1.6, 0.01, 0.18, -0.02)[1:]]
        found = fit.pulls(plan, dict(tracks=[track for track, _ in runs], edges=[edges_of for _, edges_of in runs],
                                     n=6, period=1 / 1.2e9))
        self.assertAlmostEqual(found[4]["pull_rise"], 0.8, delta=1e-3)
        self.assertAlmostEqual(found[4]["pull_fall"], 0.6, delta=1e-3)
        self.assertAlmostEqual(found[7]["pull"], 1.6, delta=2e-3)

    def test_step_joins_its_segment_to_the_one_before(self):
        period, step = 1 / 600e6, 100e-12
        plan = [(4, 0.01, 0), (4, -0.01, 0), (4, 0.01, 0), (4, 0.01, 0, step)]
        drift, before, edges_before = self.track(0.35, 0.0, 0.03, 0.05, fall=0.45)
        level = 0.45 if 1 - edges_before[-1] == fit.FALLING else 0.35
        start = float(fit.after_pulse(before[-1] - step / period + drift, level))
        after = self.track(0.35, 0.0, 0.03, start, fall=0.45, first=1 - edges_before[-1])
        runs = [self.track(0.35, 0.0, 0.03, 0.3)[1:], self.track(0.35, 0.0, -0.03, 0.05, fall=0.45)[1:],
                (before, edges_before), after[1:]]
        found = fit.pulls(plan, dict(tracks=[track for track, _ in runs], edges=[edges_of for _, edges_of in runs],
                                     n=3, period=period))
        self.assertAlmostEqual(found[4]["pull_rise"], 0.35, delta=1e-3)
        self.assertAlmostEqual(found[4]["pull_fall"], 0.45, delta=1e-3)
        unstepped = plan[:3] + [(4, 0.01, 0, -step)]
        try:
            found = fit.pulls(unstepped, dict(tracks=[track for track, _ in runs], edges=[edges_of for _, edges_of in runs],
                                              n=3, period=period))
        except MeasureError:
            return
        self.assertGreater(abs(found[4]["pull_rise"] - 0.35) + abs(found[4]["pull_fall"] - 0.45), 0.01)

    def test_offset_is_read_after_the_pulse(self):
        period = 1 / 600e6
        centre = 20 * period
        crossings = np.arange(40) * period
        crossings[crossings > centre + 0.2e-9] += 50e-12
        nearest = fit.loopmeas.injection_offsets(crossings, [centre], period)
        after = fit.offsets_after(crossings, [centre], period)
        self.assertAlmostEqual(nearest[0] * 1e12, 0.0, places=3)
        self.assertAlmostEqual(after[0] * 1e12, 50.0, places=3)

    def test_lock_fraction(self):
        self.assertAlmostEqual(fit.lock_fraction(math.pi * 0.025 * 12, 1200), 0.025)

    def test_lock_fractions_pass_through_the_measured_outputs(self):
        found = fit.lock_fractions({600: 0.02, 1200: 0.025}, 300e-12)
        self.assertAlmostEqual(found[600], 0.02)
        self.assertAlmostEqual(found[1200], 0.025)
        self.assertTrue(0.02 < found[800] < found[1000] < 0.025)
        swapped = fit.lock_fractions({1200: 0.025, 600: 0.02}, 300e-12)
        self.assertAlmostEqual(swapped[800], found[800])

    def test_one_measured_output_takes_the_harmonic_law(self):
        found = fit.lock_fractions({600: 0.02}, 300e-12)
        self.assertAlmostEqual(found[600], 0.02)
        share = fit.harmonic_share(300e-12, 1200) / fit.harmonic_share(300e-12, 600)
        self.assertAlmostEqual(found[1200], 0.02 * share)

    def test_edge_ratios_between_and_beyond_the_measured(self):
        found = fit.edge_ratios({1200: 1.2, 600: 0.8})
        self.assertAlmostEqual(found[600], 0.8)
        self.assertAlmostEqual(found[1200], 1.2)
        self.assertAlmostEqual(found[800], 0.8 + 0.4 / 3)
        self.assertAlmostEqual(fit.edge_ratios({600: 0.9})[1000], 0.9)
        with self.assertRaises(MeasureError):
            fit.edge_ratios({600: float("nan")})
        with self.assertRaises(MeasureError):
            fit.edge_ratios({})

    def test_harmonic_law_alone_when_the_rest_is_flat(self):
        share = fit.harmonic_share(300e-12, 600) / fit.harmonic_share(300e-12, 1200)
        found = fit.lock_fractions({600: 0.025 * share, 1200: 0.025}, 300e-12)
        self.assertAlmostEqual(found[600] / found[1200], 1.1843, places=3)


class Filter(unittest.TestCase):
    def test_values_are_recovered(self):
        c1, rz, r3, c3 = 1.1e-12, 900.0, 42e3, 0.3e-12
        frequency = np.logspace(4, 9, 26)
        s = 2j * np.pi * frequency
        first = 1 / (s * c1) + rz
        third = r3 + 1 / (s * c3)
        impedance = first * third / (first + third)
        transfer = (1 / (s * c3)) / third
        found = fit.filter_values(frequency, impedance, transfer)
        for name, value in dict(c1=c1, rz=rz, r3=r3, c3=c3).items():
            self.assertAlmostEqual(found[name] / value, 1, delta=0.02, msg=name)

    def test_too_few_points_fail(self):
        with self.assertRaises(MeasureError):
            fit.filter_values([1e6, 1e7], [1, 1], [1, 1])


class Parameters(unittest.TestCase):
    def test_committed_sets_read(self):
        for corner in ("tt", "ss_hot", "ff_cold"):
            values = fit.read_parameters(CASES / f"model_{corner}.params")
            self.assertGreater(values["c1"], 0)

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            fit.read_parameters(CASES / "no_such.params")

    def test_garbled_file_fails(self):
        with self.assertRaises(MeasureError):
            fit.read_parameters(CASES / "model_garbled.params")

    def test_missing_name_fails(self):
        with self.assertRaises(MeasureError):
            fit.read_parameters(CASES / "model_missing.params")


class Segments(unittest.TestCase):
    def test_frequency_of_each_segment(self):
        first = np.arange(0, 10e-9, 1e-9)
        second = 10e-9 + np.arange(0, 10e-9, 0.8e-9)
        found = fit.segment_frequencies(np.concatenate([first, second]), [0.0, 10e-9], 20e-9)
        self.assertAlmostEqual(found[0] / 1e9, 1.0)
        self.assertAlmostEqual(found[1] / 1.25e9, 1.0)

    def test_settling_cycles_are_dropped(self):
        rises = np.concatenate([[0.3e-9, 0.9e-9], 1.5e-9 + np.arange(8) * 1e-9])
        self.assertAlmostEqual(fit.segment_frequencies(rises, [0.0], 10e-9)[0] / 1e9, 1.0)

    def test_short_segment_fails(self):
        with self.assertRaises(MeasureError):
            fit.segment_frequencies(np.arange(0, 3e-9, 1e-9), [0.0], 3e-9)

    def test_reference_changes_frequency_at_the_segment_end(self):
        slow, fast = 1247.42e6 * 0.99 / 12, 1247.42e6 * 1.01 / 12
        first_end = 4e-9 + 3 / (2 * slow)
        _, times = fit.reference_pwl([(slow, first_end), (fast, first_end + 3 / (2 * fast))], 4e-9)
        spacing = np.diff(times)
        self.assertEqual(len(times), 6)
        self.assertTrue(np.allclose(spacing[:3], 0.5 / slow) and np.allclose(spacing[3:], 0.5 / fast))

    def test_step_moves_its_segment_and_every_later_edge(self):
        frequency = 100e6
        first_end = 4e-9 + 4 / (2 * frequency)
        _, plain = fit.reference_pwl([(frequency, first_end), (frequency, first_end + 4 / (2 * frequency))], 4e-9)
        _, moved = fit.reference_pwl([(frequency, first_end), (frequency, first_end + 4 / (2 * frequency), 100e-12)], 4e-9)
        self.assertEqual(len(plain), len(moved))
        shift = np.array(moved) - np.array(plain)
        self.assertTrue(np.allclose(shift[:4], 0) and np.allclose(shift[4:], 100e-12))

    def test_offsets_of_each_segment(self):
        centres = np.arange(1, 9) * 5e-9
        offsets = np.array([1, 2, 3, 4, 10, 20, 30, 40]) * 1e-12
        found = fit.segment_offsets(centres, offsets, [(0, 21e-9), (21e-9, 45e-9)])
        self.assertTrue(np.allclose(found[0], np.array([1, 2, 3, 4]) * 1e-12))
        self.assertTrue(np.allclose(found[1], np.array([10, 20, 30, 40]) * 1e-12))

    def test_short_segment_of_pulses_fails(self):
        with self.assertRaises(MeasureError):
            fit.segment_offsets(np.arange(1, 4) * 5e-9, np.zeros(3), [(0, 6e-9), (6e-9, 16e-9)])


class Extremes(unittest.TestCase):
    """extreme_drifts with the ring replaced by a table of frequencies by temperature and band."""

    frequencies = {(125.0, 9): 1365e6, (125.0, 34): 686e6, (-40.0, 9): 1148e6, (-40.0, 34): 535e6}

    def drifts(self, temperature, supply, own):
        import os
        from unittest import mock
        table = self.frequencies

        class Ring:
            def __init__(self, folder, name, temperature, supply):
                self.temperature = temperature

            def run(self, band, segments):
                return [table[self.temperature, band]]

            def close(self):
                pass

        with mock.patch.object(fit, "Ring", Ring), \
                mock.patch.dict(os.environ, {"SIGNOFF_TEMP": str(temperature), "SIGNOFF_VDD": str(supply)}):
            return fit.extreme_drifts("unused", (9, 34), 0.9, own, log=lambda text: None)

    def test_both_ways_between_the_extremes(self):
        found = self.drifts(27, 1.8, {9: 1247e6, 34: 602e6})
        self.assertEqual(len(found), 2)
        self.assertAlmostEqual(found[0], 535 / 686 - 1, places=6)
        self.assertAlmostEqual(found[1], 686 / 535 - 1, places=6)

    def test_from_a_corner_at_one_extreme(self):
        found = self.drifts(125, 1.71, {9: 1365e6, 34: 686e6})
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0], 535 / 686 - 1, places=6)
        cold = self.drifts(-40, 1.89, {9: 1148e6, 34: 535e6})
        self.assertAlmostEqual(cold[0], 686 / 535 - 1, places=6)

    def test_larger_drift_of_either_band(self):
        self.frequencies = {**self.frequencies, (-40.0, 9): 900e6}
        found = self.drifts(125, 1.71, {9: 1365e6, 34: 686e6})
        self.assertAlmostEqual(found[0], 900 / 1365 - 1, places=6)


class CodeSteps(unittest.TestCase):
    period = 10e-9
    fast, slow = (200e-15, 20e-9), (-150e-15, 100e-9)

    def charge(self, times, fast=None, slow=None):
        return sum(q * (1 - np.exp(-np.asarray(times) / tau)) for q, tau in (fast or self.fast, slow or self.slow))

    def current(self, start=20e-9, periods=120, steady=15e-9):
        """The detector's current into ipd: a 200 MHz ripple with unequal halves about the steady
        current, and the transient after a step at start."""
        points = 200
        index = np.arange(round((start + periods * self.period) / self.period * points) + points)
        time = index * self.period / points
        ripple = np.array([6e-6, -5e-6, 5.5e-6, -6.5e-6])[(index % points) * 4 // points]
        after = np.clip(time - start, 0, None)
        transient = sum(q / tau * np.exp(-after / tau) for q, tau in (self.fast, self.slow)) * (time >= start)
        return time, ripple + steady + transient

    def test_known_transient_is_recovered(self):
        times = self.period * np.arange(1, 121)
        found = fit.transient_fit(times, self.charge(times))
        self.assertAlmostEqual(found["charge_fast"] / self.fast[0], 1, delta=0.01)
        self.assertAlmostEqual(found["time_fast"] / self.fast[1], 1, delta=0.01)
        self.assertAlmostEqual(found["charge_slow"] / self.slow[0], 1, delta=0.01)
        self.assertAlmostEqual(found["time_slow"] / self.slow[1], 1, delta=0.01)

    def test_swapped_sign_and_doubled_charge_show(self):
        times = self.period * np.arange(1, 121)
        swapped = fit.transient_fit(times, -self.charge(times))
        self.assertAlmostEqual(swapped["charge_fast"] / self.fast[0], -1, delta=0.01)
        self.assertAlmostEqual(swapped["charge_slow"] / self.slow[0], -1, delta=0.01)
        doubled = fit.transient_fit(times, self.charge(times, slow=(2 * self.slow[0], self.slow[1])))
        self.assertAlmostEqual(doubled["charge_slow"] / self.slow[0], 2, delta=0.02)
        self.assertAlmostEqual(doubled["charge_fast"] / self.fast[0], 1, delta=0.02)

    def test_step_is_read_through_the_ripple(self):
        time, current = self.current()
        times, charges, steady = fit.step_transient(time, current, 20e-9, self.period, 120)
        self.assertAlmostEqual(steady * 1e9, 15, delta=0.05)
        self.assertTrue(np.allclose(times, self.period * np.arange(1, 121)))
        self.assertTrue(np.allclose(charges, self.charge(times), atol=0.2e-15))
        found = fit.transient_fit(times, charges)
        self.assertAlmostEqual(found["charge_fast"] / self.fast[0], 1, delta=0.02)
        self.assertAlmostEqual(found["charge_slow"] / self.slow[0], 1, delta=0.02)
        self.assertAlmostEqual(found["time_slow"] / self.slow[1], 1, delta=0.02)

    def test_unsettled_detector_fails(self):
        time, current = self.current()
        drifting = np.clip(time - 20e-9, 0, None) * 0.2
        with self.assertRaises(MeasureError):
            fit.step_transient(time, current + drifting, 20e-9, self.period, 120)

    def test_a_few_disturbed_periods_leave_the_steady_current(self):
        time, current = self.current()
        disturbed = (time > 1.1e-6) & (time < 1.14e-6)
        _, _, steady = fit.step_transient(time, current - 20e-9 * disturbed, 20e-9, self.period, 120)
        self.assertAlmostEqual(steady * 1e9, 15, delta=0.05)

    def test_run_shorter_than_the_hold_fails(self):
        time, current = self.current(periods=60)
        with self.assertRaises(MeasureError):
            fit.step_transient(time, current, 20e-9, self.period, 120)

    def test_garbled_or_short_transient_fails(self):
        times = self.period * np.arange(1, 121)
        charges = self.charge(times)
        charges[30] = float("nan")
        with self.assertRaises(MeasureError):
            fit.transient_fit(times, charges)
        with self.assertRaises(MeasureError):
            fit.transient_fit(times[:4], self.charge(times[:4]))
        with self.assertRaises(MeasureError):
            fit.transient_fit(times[::-1], self.charge(times))

    def test_ringing_is_not_two_exponentials(self):
        times = self.period * np.arange(1, 121)
        ringing = 100e-15 * np.sin(2 * np.pi * times / 200e-9) * np.exp(-times / 400e-9)
        with self.assertRaises(MeasureError):
            fit.transient_fit(times, ringing)

    def test_parameters_name_every_step(self):
        self.assertEqual(sorted(fit.CODE_STEPS), [(start, end) for start in range(4) for end in range(4) if start != end])
        self.assertEqual(fit.CODE_STEPS[0][0], 3)
        names = [name for name in fit.PARAMETER_NAMES if name.startswith("detector_step_")]
        self.assertEqual(len(set(names)), 4 * 12)
        self.assertIn("detector_step_3_0_charge_fast", names)
        self.assertIn("detector_step_0_3_time_slow", names)

    def test_missing_step_parameter_is_not_written(self):
        import tempfile
        values = {name: 1.0 for name in fit.PARAMETER_NAMES}
        values.update(bank_hz_0=2e9, bank_hz_63=0.5e9)
        with tempfile.TemporaryDirectory() as folder:
            path = f"{folder}/model.params"
            fit.write_parameters(path, values, "test")
            self.assertEqual(fit.read_parameters(path)["detector_step_3_2_charge_slow"], 1.0)
            del values["detector_step_3_2_charge_slow"]
            with self.assertRaises(MeasureError):
                fit.write_parameters(path, values, "test")
            text = open(path).read().replace("detector_step_1_3_time_fast = 1\n", "")
            open(path, "w").write(text)
            with self.assertRaises(MeasureError):
                fit.read_parameters(path)
            open(path, "w").write(text + "detector_step_1_3_time_fast = fast\n")
            with self.assertRaises(MeasureError):
                fit.read_parameters(path)
