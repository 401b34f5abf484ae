#!/usr/bin/env python3
"""Terms of the lock-range equation fL = 2 * 0.6773 * f0 * R * Iinj / A of "A 3.2 GHz
Injection-Locked Ring Oscillator-Based Phase-Locked-Loop for Clock Recovery" (Electronics 2022, 11,
3590, section 2, equation (3)), on the schematic at the corner. Run by `make adler-terms` through
benches/datasheet.toml, outside the sign-off.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks
import edges
import ngspice
from edges import MeasureError

OUTPUT = 1200e6
STRENGTH = 4
ADLER = 0.6773

# band and Vctrl at which the injection bench trims the ring to 1200 MHz (its band_1200 and
# vctrl_1200_v in the sign-off run of the datasheet's results)
SETTINGS = {"tt": (9, 0.9764), "ss_hot": (4, 0.9321), "ff_cold": (20, 0.9462)}

# sweeps about the operating point, small against the stage's swing
DIFFERENCE_STEP = 0.002
DIFFERENCE_MOST = 0.02
CURRENT_STEP = 0.5e-6
CURRENT_MOST = 4e-6
FIT_POINTS = 5

COMMON_START = 1.2
COMMON_TOLERANCE = 2e-4
COMMON_STEPS = 12

# the major sink is on b_p and the minor on outn, one stage later; a current into stage c acts as
# the negated current into stage b one stage delay (a sixth of a period) earlier
STAGE_TURN = np.exp(1j * np.pi / 3)

# a single-pole stage of a three-stage ring turns the phase by 60 degrees in steady oscillation,
# where its gain is 1 and its low-frequency gain in the same compression therefore 2
OSCILLATING_GAIN = 1 / np.cos(np.pi / 3)

FIRST_EDGE = 1e-9
REFERENCE_PERIODS = 2
SETTLE_PERIODS = 2
WINDOW_SHIFT = 2e-9
INJECTION_STEP = 2e-12


def slope_at(x, y, at=0.0, points=FIT_POINTS):
    """Slope of y against x at x = at, from a quadratic through the points nearest to it."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError("a sweep needs one value of y for each x")
    if x.size < points or points < 3:
        raise MeasureError(f"a sweep of {x.size} points is too short for a fit of {points}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a sweep value is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("the swept value does not increase")
    if not x[0] <= at <= x[-1]:
        raise MeasureError(f"the sweep from {x[0]:g} to {x[-1]:g} does not reach {at:g}")
    nearest = np.sort(np.argsort(np.abs(x - at))[:points])
    curve = np.polyfit(x[nearest] - at, y[nearest], 2)
    return float(curve[1])


def stage_gain(difference_in, difference_out):
    """Small-signal gain of an inverting differential stage at zero input: minus the slope of
    its output difference against its input difference. A stage that does not invert fails."""
    gain = -slope_at(difference_in, difference_out)
    if not gain > 0:
        raise MeasureError(f"the stage does not invert (slope {-gain:.3g})")
    return gain


def stage_resistance(current, difference_out):
    """Resistance of each output node in differential mode (ohm), from the output difference
    against a current pushed into outp and drawn from outn: half the slope."""
    resistance = slope_at(current, difference_out) / 2
    if not resistance > 0:
        raise MeasureError(f"the outputs move against the test current ({resistance:.3g} ohm)")
    return resistance


def fourier(time, signal, frequency, start, stop):
    """Complex amplitude X of the component X * exp(j 2 pi f t) of a sampled signal over
    [start, stop], which must hold a whole number of cycles of frequency."""
    time, signal = edges.track(time, signal)
    if frequency <= 0:
        raise MeasureError(f"no Fourier component at {frequency:g} Hz")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"the window {start:.4e} to {stop:.4e} s is not inside the data "
                           f"({time[0]:.4e} to {time[-1]:.4e} s)")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-6 * cycles:
        raise MeasureError(f"the window holds {cycles:.4f} cycles, not a whole number")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, signal) * np.exp(-2j * np.pi * frequency * grid)
    area = np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2
    return 2 * area / (stop - start)


def read_sweep(path):
    """A DC sweep written by wrdata of v(out_p) and v(out_n): the swept value and the output difference."""
    swept, out = edges.load(path, ["p", "n"])
    return swept, out["p"] - out["n"]


def referred(major, minor):
    """Amplitude of both sinks' components (complex, at f0) referred to stage b."""
    return float(abs(major + minor * STAGE_TURN))


def lock_range(frequency, resistance, current, gain):
    """The article's whole lock range fL (Hz), with R * Iinj taken as a number in volts."""
    for name, value in (("f0", frequency), ("R", resistance), ("Iinj", current), ("A", gain)):
        if not (np.isfinite(value) and value > 0):
            raise MeasureError(f"{name} is {value!r}, not a positive number")
    return 2 * ADLER * frequency * resistance * current / gain


def settings(corner):
    if corner not in SETTINGS:
        raise MeasureError(f"no band and Vctrl for corner {corner}; known: {', '.join(SETTINGS)}")
    return SETTINGS[corner]


def bias_lines():
    return blocks.supply_source() + blocks.blocks(["bias"]) + [blocks.source("en", 1)]


def stage_terms(vctrl, where):
    """Balanced operating point of one ring stage at Vctrl, with inputs at its own output common
    mode, and its gain and output resistance there."""
    body = bias_lines() + [
        f"vctrl vctrl 0 {vctrl:.5f}",
        "xstage vdd 0 in_p in_n out_p out_n vctrl nbias_ring ring_stage",
        "* inputs centred on cm by the two resistors, apart by vdiff",
        f"vcm cm 0 {COMMON_START}",
        "rcentre_p cm in_p 10k",
        "rcentre_n cm in_n 10k",
        "vdiff in_p in_n 0",
        "itest out_n out_p 0",
    ]
    with ngspice.Session(ngspice.deck("one ring stage at its balanced point", "\n".join(body)), where, "stage") as session:
        def excess(level):
            session.command(f"alter vcm dc = {level:.6f}", "op")
            return (session.value("v(out_p)") + session.value("v(out_n)")) / 2 - level

        # secant steps, because the output common mode falls as the input's rises
        points = [(COMMON_START, excess(COMMON_START))]
        common = COMMON_START + points[0][1]
        for _ in range(COMMON_STEPS):
            points.append((common, excess(common)))
            if abs(points[-1][1]) < COMMON_TOLERANCE:
                break
            (last, last_excess), (now, now_excess) = points[-2:]
            if now_excess == last_excess:
                raise MeasureError(f"the stage's output common mode does not move with its input at {now:.4f} V")
            common = now - now_excess * (now - last) / (now_excess - last_excess)
        else:
            raise MeasureError(f"the stage's output common mode did not settle on its input ({points[-1][1] * 1e3:+.2f} mV "
                               f"from it at {common:.4f} V)")
        session.command(f"alter vcm dc = {common:.6f}", "op")
        bias = session.value("v(nbias_ring)")
        session.command(f"dc vdiff {-DIFFERENCE_MOST} {DIFFERENCE_MOST} {DIFFERENCE_STEP}",
                        "wrdata gain.txt v(out_p) v(out_n)")
        gain = stage_gain(*read_sweep(where / "gain.txt"))
        session.command(f"dc itest {-CURRENT_MOST} {CURRENT_MOST} {CURRENT_STEP}",
                        "wrdata resistance.txt v(out_p) v(out_n)")
        resistance = stage_resistance(*read_sweep(where / "resistance.txt"))
        session.command("rusage all")
    return dict(common=common, nbias=bias, gain=gain, resistance=resistance, used=session.used)


def injection_terms(level, where):
    """Component at the output frequency of each injector's drain current, with both injectors
    driven by the pulse generator from the reference and their drains held at the ring nodes'
    common mode (level), where the centred pulses find them."""
    body = blocks.supply_source() + [line for line in blocks.blocks(["bias", "pulsegen"])
                                     if not line.startswith("cring_pulse")]
    body += [line for line in blocks.controls(1200, strength=STRENGTH)
             if line.split()[0] in ("ven", "vinj_en", "vstrength2", "vstrength1", "vstrength0")]
    body += blocks.reference(FIRST_EDGE)
    body += ["* both sinks of the ring, drains held and measured",
             "xmajor vdd 0 drain_major pulse pulse_b strength2 strength1 strength0 inj_en nbias_ring ring_injector_major",
             "xminor vdd 0 drain_minor pulse pulse_b strength2 strength1 strength0 inj_en nbias_ring ring_injector_minor",
             f"vmajor drain_major 0 {level:.5f}",
             f"vminor drain_minor 0 {level:.5f}",
             ".save v(pulse) i(vmajor) i(vminor)"]
    period = 1 / blocks.REFERENCE
    start = FIRST_EDGE + SETTLE_PERIODS * period - WINDOW_SHIFT
    stop = start + REFERENCE_PERIODS * period
    with ngspice.Session(ngspice.deck("injectors driven by the pulse generator", "\n".join(body)), where,
                         "injection") as session:
        session.command(f"tran {INJECTION_STEP:.3e} {stop + 0.5e-9:.4e} 0 {INJECTION_STEP:.3e}",
                        "wrdata injection.txt v(pulse) i(vmajor) i(vminor)", "rusage all")
    time, signals = edges.load(where / "injection.txt", ["pulse", "major", "minor"])
    centres, widths = edges.pulse_centres(time, signals["pulse"], blocks.vdd() / 2)
    chosen = (centres > start) & (centres < stop)
    if np.count_nonzero(chosen) != 2 * REFERENCE_PERIODS:
        raise MeasureError(f"{np.count_nonzero(chosen)} pulses in the window, not {2 * REFERENCE_PERIODS}")

    # the sources deliver what the sinks draw, so the drain current is minus the source's
    major = fourier(time, -signals["major"], OUTPUT, start, stop)
    minor = fourier(time, -signals["minor"], OUTPUT, start, stop)
    peak = float(-(signals["major"] + signals["minor"])[(time > start) & (time < stop)].min())
    return dict(major=major, minor=minor, combined=referred(major, minor), width=float(np.mean(widths[chosen])),
                peak=peak, used=session.used)


def main():
    corner, _, _ = ngspice.corner()
    band, vctrl = settings(corner)
    base = ngspice.folder("adler_terms")
    stage = stage_terms(vctrl, base / "stage")
    print(f"adler terms at {corner}: stage at {stage['common']:.4f} V common mode", file=sys.stderr, flush=True)
    injection = injection_terms(stage["common"], base / "injection")
    result = lock_range(OUTPUT, stage["resistance"], injection["combined"], stage["gain"])
    report(corner, band, vctrl, stage, injection, result)
    print(f"CPU seconds of the sessions: {stage['used'] + injection['used']:.1f}", file=sys.stderr)


def report(corner, band, vctrl, stage, injection, result):
    """Figures, all from the schematic at the corner.

    stage_gain is |A|, the slope of one stage's output difference against its input difference
    at its balanced point, and stage_resistance_kohm is R, each output's resistance in
    differential mode there. inj_major_ua and inj_minor_ua are the amplitudes of the two sinks'
    drain currents at 1200 MHz, and inj_ua is Iinj, their sum referred to stage b. The lock range
    is the article's fL = 2 * 0.6773 * f0 * R * Iinj / A with R * Iinj in volts: adler_range_pct
    the whole range and adler_side_pct half of it, in percent of f0. adler_side_oscillating_pct is
    the same half with A = 2, the stage's gain compressed as it is in steady oscillation.
    """
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"stage_common_mode_v = {stage['common']:.4f}")
    print(f"nbias_ring_v = {stage['nbias']:.4f}")
    print(f"stage_gain = {stage['gain']:.4f}")
    print(f"stage_resistance_kohm = {stage['resistance'] / 1e3:.4f}")
    print(f"pulse_width_ps = {injection['width'] * 1e12:.1f}")
    print(f"inj_peak_ua = {injection['peak'] * 1e6:.1f}")
    print(f"inj_major_ua = {abs(injection['major']) * 1e6:.3f}")
    print(f"inj_minor_ua = {abs(injection['minor']) * 1e6:.3f}")
    print(f"inj_ua = {injection['combined'] * 1e6:.3f}")
    print(f"adler_range_mhz = {result / 1e6:.2f}")
    print(f"adler_range_pct = {100 * result / OUTPUT:.3f}")
    print(f"adler_side_pct = {50 * result / OUTPUT:.3f}")
    oscillating = lock_range(OUTPUT, stage["resistance"], injection["combined"], OSCILLATING_GAIN)
    print(f"adler_side_oscillating_pct = {50 * oscillating / OUTPUT:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"adler terms failed: {error}", file=sys.stderr)
        sys.exit(1)
