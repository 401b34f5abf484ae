#!/usr/bin/env python3
"""Tuning curves of the ring for the datasheet: frequency against Vctrl from 0.4 to 1.4 V for
every eighth band and the last, in the ring bench's deck. Run by `make tuning-plot` through
benches/datasheet.toml, outside the sign-off."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges
import ngspice
import ring

BANDS = tuple(range(0, ring.BANDS, 8)) + (ring.BANDS - 1,)
LEVELS = tuple(round(0.4 + 0.1 * index, 2) for index in range(11))
TABLE = "tuning_curves.txt"


def run_band(session, where, band, step, period):
    """One band's frequencies at every level, in one transient from the operating point. Vctrl
    rises through the levels, so the ring slows and the step set for the first level holds."""
    ring.set_band(session, band)
    session.command(f"alter vctrl dc = {LEVELS[0]:.5f}")
    transient = ring.Transient(session, where, f"band_{band:02d}.txt", step)
    found = []
    for index, level in enumerate(LEVELS):
        session.command(f"alter vctrl dc = {level:.5f}")
        first = index == 0
        frequency, _ = transient.segment(ring.BAND_SETTLE if first else ring.SETTLE, 1, period,
                                         ring.START_TIME if first else 0.0)
        found.append(frequency)
        period = 1 / frequency
    session.command("destroy all")
    if np.any(np.diff(found) >= 0):
        raise edges.MeasureError(f"band {band}: the ring does not slow at every step of Vctrl "
                                 f"({', '.join(f'{value / 1e6:.1f}' for value in found)} MHz)")
    return found


def write_table(path, corner, vmid, rows, netlist="schematic"):
    lines = [f"# tuning curves, {netlist}, corner {corner}, vmid {vmid:.4f} V",
             "# band vctrl_v frequency_hz"]
    lines += [f"{band} {level:.3f} {frequency:.6e}" for band, level, frequency in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    corner, _, _ = ngspice.corner()
    where = ngspice.folder("tuning_curves")
    rows = []
    with ngspice.Session(ring.deck(), where, "curves") as session:
        session.command("op")
        vmid = session.value("v(vmid)")
        session.command("destroy all")
        fastest = ring.probe(session, where)
        step = 1 / (fastest * ring.MARGIN * ring.STEPS_PER_CYCLE)
        period = 1 / fastest
        for band in BANDS:
            found = run_band(session, where, band, step, period)
            rows += [(band, level, frequency) for level, frequency in zip(LEVELS, found)]
            line = f"{corner} band {band:2d}: " + " ".join(f"{value / 1e6:7.1f}" for value in found) + " MHz"
            print(line, file=sys.stderr, flush=True)

            # make follows this file while signoff holds the bench's output
            with open(where / "progress.log", "a") as progress:
                progress.write(line + "\n")

            # the next band is slower at every level, so this band's fastest cycle sets its step
            step, period = 1 / (found[0] * ring.STEPS_PER_CYCLE), ring.BAND_RATIO ** 8 / found[0]
        session.command("rusage all")
    write_table(where / TABLE, corner, vmid, rows, ngspice.netlist_of("ring"))
    frequencies = np.array([frequency for _, _, frequency in rows])
    print(f"curves_bands = {len(BANDS)}")
    print(f"curves_points = {len(rows)}")
    print(f"vmid_v = {vmid:.4f}")
    print(f"curves_low_mhz = {frequencies.min() / 1e6:.1f}")
    print(f"curves_high_mhz = {frequencies.max() / 1e6:.1f}")
    print(f"CPU seconds of the session: {session.used:.1f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except edges.MeasureError as error:
        print(f"tuning curves failed: {error}", file=sys.stderr)
        sys.exit(1)
