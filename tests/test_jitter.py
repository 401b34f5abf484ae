import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests.context import CASES, ROOT
from edges import MeasureError

sys.path.insert(0, str(ROOT / "model"))
import jitter

CARRIER = 1.2e9


class Integration(unittest.TestCase):
    def test_minus_twenty_db_per_decade(self):
        frequency = np.logspace(3, 8, 11)
        density = 1e-4 / frequency ** 2
        expected = 1e-4 * (1 / 1e4 - 1 / 5e7)
        self.assertAlmostEqual(jitter.integrate(frequency, density, 1e4, 5e7) / expected, 1.0, places=9)

    def test_flat_spectrum_between_grid_points(self):
        frequency = np.array([1e3, 1e5, 1e8])
        density = np.full(3, 2e-30)
        self.assertAlmostEqual(jitter.integrate(frequency, density, 1e4, 5e7) / (2e-30 * (5e7 - 1e4)), 1.0, places=9)

    def test_band_outside_grid_fails(self):
        frequency = np.logspace(4, 7, 4)
        with self.assertRaises(MeasureError):
            jitter.integrate(frequency, 1 / frequency ** 2, 1e3, 1e6)

    def test_unordered_or_negative_spectrum_fails(self):
        with self.assertRaises(MeasureError):
            jitter.integrate(np.array([1e4, 1e3, 1e8]), np.ones(3), 1e4, 1e5)
        with self.assertRaises(MeasureError):
            jitter.integrate(np.array([1e3, 1e5, 1e8]), np.array([1.0, -1.0, 1.0]), 1e4, 1e5)


class Conversion(unittest.TestCase):
    def test_flat_phase_noise_to_jitter_at_1200_mhz(self):
        frequency = np.logspace(3, 8, 51)
        density = jitter.time_density(np.full(frequency.size, -100.0), CARRIER)
        expected = math.sqrt(2 * 1e-10 * (50e6 - 10e3)) / (2 * math.pi * CARRIER)
        self.assertAlmostEqual(jitter.jitter(frequency, density) / expected, 1.0, places=9)
        self.assertAlmostEqual(expected * 1e12, 13.26, places=2)

    def test_round_trip(self):
        levels = np.array([-80.0, -120.0])
        back = jitter.phase_noise_dbc(jitter.time_density(levels, CARRIER), CARRIER)
        self.assertTrue(np.allclose(back, levels))
        self.assertAlmostEqual(float(jitter.phase_noise_dbc(jitter.time_density(-90.0, 6e8), CARRIER)), -90 + 6.0206, places=3)


class Shaping(unittest.TestCase):
    def test_injection_high_pass_on_a_random_walk(self):
        lock_range, white = 30e6, 1e-16
        free = white / (2 * np.pi * jitter.ANALYSIS) ** 2
        locked = free * jitter.highpass(jitter.ANALYSIS, lock_range)
        expected = white / (4 * np.pi ** 2 * lock_range) * (math.atan(50e6 / lock_range) - math.atan(10e3 / lock_range))
        self.assertAlmostEqual(jitter.jitter(jitter.ANALYSIS, locked) ** 2 / expected, 1.0, places=3)

    def test_corner_and_complement(self):
        self.assertAlmostEqual(float(jitter.highpass(30e6, 30e6)), 0.5)
        self.assertAlmostEqual(float(jitter.highpass(3e6, 30e6)), 0.01 / 1.01)
        self.assertAlmostEqual(float(jitter.lowpass(3e6, 30e6)), 1 / 1.01)
        with self.assertRaises(MeasureError):
            jitter.highpass(1e6, 0.0)

    def test_filter_noise(self):
        values = dict(c1=1e-12, rz=1e3, r3=40e3, c3=0.2e-12)
        omega = 2 * np.pi * np.array([1e5, 1e7])
        kt = jitter.BOLTZMANN * 300.15
        expected = 4 * kt * 41e3 / np.abs(1 + 0.2 + 1j * omega * 0.2e-12 * 41e3) ** 2
        density = jitter.filter_density(omega / (2 * np.pi), values, 27.0)
        self.assertTrue(np.allclose(density, expected, rtol=1e-9, atol=0))
        with self.assertRaises(MeasureError):
            jitter.filter_density(np.array([1e6]), dict(c1=1e-12, rz=1e3, r3=40e3), 27.0)


class ImpulseSensitivity(unittest.TestCase):
    period = 1 / CARRIER
    known = staticmethod(lambda phase: 1e3 * (0.2 + np.cos(2 * np.pi * phase) - 0.5 * np.sin(4 * np.pi * phase)))

    def pair(self, isf, drift=0.0, schedule=None, ring=None):
        """A sine of period ring and its copy delayed by a slow drift and by every kick's step,
        -charge * isf(phase), where the phase is the delayed sine's at the kick."""
        ring = ring or self.period
        if schedule is None:
            kicks = (16 + np.arange(32) * (2 + 1 / 32)) * self.period
            charges = 1e-15 * np.where(np.arange(32) % 2 == 0, 1.0, -1.0)
        else:
            kicks, charges = schedule
        time = np.arange(0, kicks[-1] + 3 * ring, ring / 200)
        slow = lambda at: drift * (at / time[-1]) ** 2
        delay, steps = slow(time), 0.0
        for kick, charge in zip(kicks, charges):
            step = -charge * isf(((kick - slow(kick) - steps) / ring) % 1)
            steps += step
            delay = delay + np.where(time > kick, step, 0.0)
        unkicked = np.sin(2 * np.pi * time / ring)
        kicked = np.sin(2 * np.pi * (time - delay) / ring)
        quiet = time < kicks[0]
        reference = jitter.reference_train(time[quiet], unkicked[quiet])
        return jitter.read_kicks(time, kicked, reference, kicks, charges, 0.5 * self.period)

    def test_known_function_and_sign(self):
        isf, _ = self.pair(self.known, drift=3e-12)
        self.assertAlmostEqual(isf.dc / 1e3, 0.2, delta=0.02)
        self.assertAlmostEqual(isf.cosines[1] / 1e3, 1.0, delta=0.02)
        self.assertAlmostEqual(isf.sines[2] / 1e3, -0.5, delta=0.02)

    def test_advance_is_positive(self):
        isf, _ = self.pair(lambda phase: np.full(np.shape(phase), 1e3))
        self.assertAlmostEqual(isf.dc / 1e3, 1.0, places=3)
        self.assertAlmostEqual(isf.rms / 1e3, 1.0, places=3)

    def test_slow_ring_kicked_in_its_own_period(self):
        # 0.5 % below the carrier, slowing by a further 0.4 % over the kicks, as band 0 at ss_hot
        ring = 1.005 * self.period
        isf, phases = self.pair(self.known, drift=100e-12, schedule=jitter.kick_schedule(ring), ring=ring)
        self.assertLess(jitter.largest_gap(phases), 0.07)
        self.assertAlmostEqual(isf.dc / 1e3, 0.2, delta=0.01)
        self.assertAlmostEqual(isf.cosines[1] / 1e3, 1.0, delta=0.01)
        self.assertAlmostEqual(isf.sines[2] / 1e3, -0.5, delta=0.01)
        self.assertAlmostEqual(isf.rms / 1e3, math.sqrt(0.04 + 0.5 + 0.125), delta=0.01)

    def test_slow_ring_kicked_in_the_carrier_period_fails(self):
        # kicks every 2 1/24 carrier periods sweep 0.6 of this ring's cycle
        ring = 1.005 * self.period
        index = np.arange(jitter.KICKS)
        schedule = (16 + index * (2 + 1 / 24)) * self.period, 1e-15 * np.where(index % 2 == 0, 1.0, -1.0)
        with self.assertRaises(MeasureError):
            self.pair(self.known, drift=100e-12, schedule=schedule, ring=ring)

    def test_schedule_in_the_ring_period(self):
        ring = 1.005 * self.period
        centres, charges = jitter.kick_schedule(ring)
        phases = (centres / ring) % 1
        self.assertTrue(np.allclose(np.diff(phases) % 1, jitter.KICK_STEP))
        self.assertAlmostEqual(centres[0] / ring, jitter.SETTLE_CYCLES + jitter.REFERENCE_CYCLES)
        for drift in (0.99, 1.01):
            self.assertLessEqual(jitter.largest_gap((centres / (drift * ring)) % 1), 1 / (2 * jitter.HARMONICS))
        for period in (0.0, -ring, float("nan")):
            with self.assertRaises(MeasureError):
                jitter.kick_schedule(period)

    def test_drift_basis_follows_a_cubic(self):
        times = np.linspace(3e-9, 50e-9, 400)
        basis = jitter.drift_basis(times, 8 * self.period)
        self.assertEqual(basis.shape, (400, int(np.ceil(47e-9 / (8 * self.period))) + 3))
        self.assertTrue(np.allclose(basis.sum(axis=1), 1.0))
        curve = 1e-12 * (2 + 5 * (times / 50e-9) ** 2 - 3 * (times / 50e-9) ** 3)
        fitted = basis @ np.linalg.lstsq(basis, curve, rcond=None)[0]
        self.assertLess(np.max(np.abs(fitted - curve)), 1e-18)
        for bad in (times[:1], np.full(5, 1e-9)):
            with self.assertRaises(MeasureError):
                jitter.drift_basis(bad, 8 * self.period)
        with self.assertRaises(MeasureError):
            jitter.drift_basis(times, 0.0)

    def test_largest_gap(self):
        self.assertAlmostEqual(jitter.largest_gap([0.1, 0.2, 0.9]), 0.7)
        self.assertAlmostEqual(jitter.largest_gap([0.95, 1.05]), 0.9)
        self.assertAlmostEqual(jitter.largest_gap([0.3]), 1.0)
        with self.assertRaises(MeasureError):
            jitter.largest_gap([])

    def test_kicks_of_one_sign_fail(self):
        time = np.arange(0, 40 * self.period, self.period / 200)
        wave = np.sin(2 * np.pi * time / self.period)
        reference = jitter.reference_train(time, wave)
        kicks = (16 + np.arange(8) * 2) * self.period
        with self.assertRaises(MeasureError):
            jitter.read_kicks(time, wave, reference, kicks, np.full(8, 1e-15), 0.5 * self.period)

    def lead_in(self, ring, cycles):
        time = np.arange(0, cycles * self.period, ring / 50)
        return time, 0.9 + 0.3 * np.sin(2 * np.pi * time / ring), 0.9 - 0.3 * np.sin(2 * np.pi * time / ring)

    def test_lead_in_period(self):
        ring = 1.005 * self.period
        self.assertAlmostEqual(jitter.quiet_period(*self.lead_in(ring, 17)) / ring, 1.0, places=5)
        with tempfile.TemporaryDirectory() as folder:
            time, positive, negative = self.lead_in(ring, 17)
            path = Path(folder) / "period.txt"
            np.savetxt(path, np.column_stack([time, positive, time, negative]))
            self.assertAlmostEqual(jitter.read_period(path) / ring, 1.0, places=5)

    def test_lead_in_short_flat_or_garbled_fails(self):
        ring = 1.005 * self.period
        with self.assertRaises(MeasureError):
            jitter.quiet_period(*self.lead_in(ring, 14))
        time, positive, _ = self.lead_in(ring, 17)
        with self.assertRaises(MeasureError):
            jitter.quiet_period(time, np.full(time.size, 0.9), np.full(time.size, 0.9))
        with self.assertRaises(MeasureError):
            jitter.quiet_period(time, positive, positive[:-1])
        for name in ("jitter_garbled_raw.txt", "no_such_file.txt"):
            with self.assertRaises(MeasureError):
                jitter.read_period(CASES / name)

    def test_half_period_shift(self):
        isf = jitter.Isf([0.1, 1.0, 0.3], [0.0, 0.5, -0.2], 0.0)
        phases = np.linspace(0, 1, 9)
        self.assertTrue(np.allclose(isf.shifted(0.5)(phases), isf(phases + 0.5)))


class Generators(unittest.TestCase):
    def test_common_mode_source_against_differential_isf(self):
        phases = np.arange(16) / 16
        plus = np.cos(2 * np.pi * phases)
        alpha, beta = jitter.signed_amplitudes(np.ones((16, 1)), np.ones((16, 1)), np.full((16, 1), 4.0))
        self.assertTrue(np.allclose(jitter.effective(alpha, beta, plus, -plus, flicker=False), 0.0))

    def test_one_sided_source_white_and_flicker(self):
        phases = np.arange(16) / 16
        plus = 2 + np.cos(2 * np.pi * phases)
        alpha, beta = jitter.signed_amplitudes(np.full((16, 1), 4.0), np.zeros((16, 1)), np.full((16, 1), 4.0))
        white = jitter.effective(alpha, beta, plus, plus, flicker=False)
        flicker = jitter.effective(alpha, beta, plus, plus, flicker=True)
        self.assertAlmostEqual(float(white[0]), 4 * 4.5)
        self.assertAlmostEqual(float(flicker[0]), 4 * 4.0)

    def test_larger_side_taken_positive_in_either_order(self):
        big, small, both = np.full((4, 1), 9.0), np.full((4, 1), 1.0), np.full((4, 1), 4.0)
        alpha, beta = jitter.signed_amplitudes(big, small, both)
        self.assertTrue(np.allclose(alpha, 3.0) and np.allclose(beta, -1.0))
        alpha, beta = jitter.signed_amplitudes(small, big, both)
        self.assertTrue(np.allclose(alpha, -1.0) and np.allclose(beta, 3.0))

    def test_bias_line_moves_three_stages_together(self):
        phases = np.arange(16) / 16
        isf = jitter.Isf([0.1e3, 1e3, 0.2e3], [0.0, -0.5e3, 0.3e3], 0.0)
        transfer = np.full((16, 2), -5e-3)
        rate = jitter.bias_rate(transfer, isf, phases, np.array([1e-14, 4e-14]))
        expected = (3 * 2 * -5e-3 * 0.1e3) ** 2 * np.array([1e-14, 4e-14])
        self.assertTrue(np.allclose(rate, expected, rtol=1e-9, atol=0))

    def test_generator_names(self):
        names, values = jitter.read_raw(CASES / "jitter_noise_raw.txt")
        found = jitter.generators(names)
        self.assertEqual([(device, flicker) for _, device, flicker in found], [("xtail", False), ("xtail", True)])
        self.assertAlmostEqual(values[1, names.index(found[1][0])], 2e-12)
        with self.assertRaises(MeasureError):
            jitter.generators(names, instance="xother")


class Files(unittest.TestCase):
    def test_garbled_raw_fails(self):
        for name in ("jitter_garbled_raw.txt", "jitter_truncated_raw.txt", "no_such_file.raw"):
            with self.assertRaises(MeasureError):
                jitter.read_raw(CASES / name)

    def test_settings(self):
        ratios = {output: dict(band=3, vctrl=0.9, lock_range=25e6, bandwidth=1e6, kv=-3e8) for output in jitter.RATIOS}
        settings = dict(ratios=ratios, filter=dict(c1=1e-12, rz=1e3, r3=40e3, c3=0.2e-12))
        checked, _ = jitter.check_settings(settings)
        self.assertEqual(sorted(checked), list(jitter.RATIOS))
        del ratios[800]["kv"]
        with self.assertRaises(MeasureError):
            jitter.check_settings(settings)
        ratios[800]["kv"] = -3e8
        del ratios[600]
        with self.assertRaises(MeasureError):
            jitter.check_settings(settings)


class PulseGenerator(unittest.TestCase):
    def test_node_capacitance(self):
        devices = jitter.subcircuit_devices((CASES / "jitter_cells.sp").read_text(), "line")
        self.assertAlmostEqual(jitter.node_capacitance(devices, "out") * 1e15, 8.4 * 6 + 0.9, places=6)
        with self.assertRaises(MeasureError):
            jitter.subcircuit_devices((CASES / "jitter_cells.sp").read_text(), "pulsegen")

    def test_edge_noise(self):
        sigma = jitter.stage_jitter(5e-15, 2e10, 27.0)
        expected = math.sqrt(4 * jitter.BOLTZMANN * 300.15 / 5e-15) / 2e10
        self.assertAlmostEqual(sigma / expected, 1.0, places=9)
        self.assertAlmostEqual(jitter.pulse_density(1e-12) * 100e6, 1e-24)


class Decks(unittest.TestCase):
    setting = dict(band=10, vctrl=0.9, lock_range=30e6, bandwidth=1.2e6, kv=-3.6e8)

    def test_kicked_ring_deck(self):
        body = jitter.ring_body(1200, self.setting)
        centres, charges = jitter.kick_schedule(1 / CARRIER)
        kick = jitter.kick_source(centres, charges, jitter.KICK_WIDTH / CARRIER)
        self.assertTrue(any(line.split()[0] == "xring" and "ring_p" in line.split() for line in body))
        self.assertIn("vctrl vctrl 0 0.900000 ac 1", body)
        points = np.array(kick.split("pwl(")[1].rstrip(")").split(), float).reshape(-1, 2)
        pieces = np.diff(points[:, 0]) * (points[1:, 1] + points[:-1, 1]) / 2
        self.assertAlmostEqual(np.sum(np.abs(pieces)) / (jitter.KICKS * jitter.KICK_CHARGE), 1.0, places=4)
        self.assertTrue(kick.startswith("ikick 0 ring_p "))
        self.assertEqual(len(centres), jitter.KICKS)
        self.assertTrue(np.all(np.diff(np.sign(charges)) != 0))

    def test_stage_noise_deck(self):
        phases = np.arange(4) / 4
        ports = {name: np.full(4, 0.9) for name in ("inp", "inn", "outp", "outn", "nbias")}
        body = jitter.noise_body(self.setting, phases, ports)
        self.assertEqual(sum(line.startswith("noise v(sense_") for line in body), 3 * 4)
        self.assertEqual(sum(line.startswith("echo \"transfer") for line in body), 4)

    def test_pulse_deck(self):
        body, biased = jitter.pulse_body(2e-9, 5e-9)
        instance = next(line.split() for line in body if line.split()[0] == "xpulsegen")
        self.assertNotIn("nbias_inj", instance)
        self.assertEqual(biased, "nbias_pulse" in instance)
        self.assertEqual(biased, "vshift nbias_pulse nbias_inj dc 0 ac 1" in body)
        self.assertEqual(sum(line.startswith("tran ") for line in body), 2 if biased else 1)


if __name__ == "__main__":
    unittest.main()
