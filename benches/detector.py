#!/usr/bin/env python3
"""Detector bench: the distance of the detector's null from the centred injection point, with the
detector's output held at 0.4, 0.9 and 1.4 V."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import blocks
import edges
import loopmeas
import ngspice
import null
from edges import MeasureError

OUTPUT = 1200
DIVISION = 2 * blocks.RATIOS[OUTPUT]["n"]
CODE = blocks.RATIOS[OUTPUT]["code"]
STRENGTH = 4
BAND_BITS = dict(blocks.CONTROLS)["band"]
VOLTAGES = (0.9, 1.4, 0.4)
CODES = (0, 1, 2, 3)

# band trials on a coarse step, then the chosen band from a fresh start up to the end of the
# injection run, because the bank's open plates keep drifting the ring by about 0.1 % in the first
# 100 ns. Every band after the first starts a free-running run on the fine step, whose first
# cycles serve as its trial, and the run of the chosen band goes on. BAND_RATIO, the rise of 1/f
# per code relative to band 0, lies between the bank's 0.058 and 0.088 at the corners
FIRST_BAND = 12
BAND_TRIALS = 4
BAND_RATIO = 0.07
BAND_TOLERANCE = 0.04
TRIAL_SETTLE = 4e-9
TRIAL_CYCLES = 6
TRIAL_STEPS_PER_CYCLE = 20
STEPS_PER_CYCLE = 40

# injection run: its blocks start with the same instances as the free-running run, so that a
# mismatch sample gives the ring the same draw in both. One reference edge at PULSE_EDGE gives
# pulsegen's delay and moves the ring's phase. Every later edge lands its pulse CENTRED_GUESS before
# a free-running crossing, so moved, six ring periods apart, which injects the ring at its own
# free-running frequency even while that drifts
PULSE_EDGE = 1.5e-9
PHASE_FROM = 3e-9
PHASE_STOP = 4.6e-9
LEAD_MOST = 1.5e-9
CENTRED_GUESS = 15e-12
LOCK_PERIODS = 1
WINDOW_PERIODS = 1
CENTRED_SPREAD = 6e-12
MATCH = 1e-12

# klu gives the same figures as the default solver, about a tenth faster. It cannot take the .ic
# lines of the divided path's uic start, and with it the injection run's operating point did not
# converge within 6 minutes on mismatch seed 9, so those two runs keep the default
SOLVER = ".option klu"

# gmin stepping fails on this deck at ff_cold before source stepping finds the operating point
# (3567 iterations against 660), so source stepping goes first
OPERATING_POINT = ".option gminsteps=0"

# divided path: ring, outbuf and divider started without an operating point (uic), because the
# divider's dynamic stages leave the deck with none at ff_cold. Every other node starts where the
# free-running run started and the divider counts from its power-up state: any rise and fall of
# div_out after DIVIDED_SETTLE gives the delay. The divider's power-up pulls the ring by a few
# picoseconds over the first cycles, so the ring's draw is checked on its period in the last cycles
DIVIDED_SETTLE = 4e-9
DIVIDED_FIRST = 11
DIVIDED_MORE = 1
DIVIDED_MOST = 30
DIVIDED_TAIL = 0.4e-9
DIVIDED_MATCH = 1e-3

# detector run: the equaliser rings for about 140 ns after the enable and 100 ns after an output step,
# and 0.4 V still drifts by up to 1.5 ps a period at 150 ns (ss_hot), so each voltage is held for
# SEGMENT. The nulls depend on this history (an enable at the operating point moved the 1.4 V null by
# 9 ps at tt), and a 120 ns hold at 1.4 V moved it by 1.1 ps on one seed, so none of it can be cut
SEGMENT = 150e-9
ENABLE = 3e-9
SOURCE_OHMS = 200
DETECTOR_STEP = 50e-12


def supply():
    return blocks.vdd()


def label(voltage):
    return f"{int(round(voltage * 10)):02d}"


def renamed(line, old, new):
    return " ".join(new if word == old else word for word in line.split())


def tick(steps=STEPS_PER_CYCLE):
    return 1 / (OUTPUT * 1e6 * steps)


def transient(steps=STEPS_PER_CYCLE):
    return f"tran {tick(steps):.4e} {1e-6:.4e} 0 {tick(steps):.4e}"


def crossings_of(path):
    time, signals = edges.load(path, ["p", "n"])
    return loopmeas.stage_crossings(time, signals["p"], signals["n"])


def band_bits(code):
    return [f"alter vband{bit} dc = {supply() * level}"
            for bit, level in zip(reversed(range(BAND_BITS)), blocks.bits(code, BAND_BITS))]


def ordered(lines, first):
    """Block lines with the named cells first, in that order."""
    count = sum(1 for line in lines if line.startswith("x"))
    instances, rest = lines[:count], lines[count:]
    rank = {cell: index for index, cell in enumerate(first)}
    return sorted(instances, key=lambda line: rank.get(line.split()[-1], len(first))) + rest


RING_CELLS = ["bias", "ring", "outbuf"]
HALF = blocks.RATIOS[OUTPUT]["n"]
PULSES = 2 * (LOCK_PERIODS + WINDOW_PERIODS)


def ring_lines(band):
    body = blocks.supply_source() + blocks.blocks(RING_CELLS) + blocks.tile_load()
    body += blocks.controls(OUTPUT, band=band, strength=STRENGTH) + blocks.kick(False)
    body += ["vctrl vctrl 0 {vdd/2}", "* injection idle", "vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}"]
    return body + [SOLVER]


def choose_band(where):
    """The band nearest OUTPUT with the ring's Vctrl at vdd/2, and that band's crossings from a
    fresh start with the injector idle, up to the end of the injection run."""
    where = Path(where)
    target = OUTPUT * 1e6
    measured = {}
    with ngspice.Session(ngspice.deck("band trials", "\n".join(ring_lines(FIRST_BAND)),
                                      [blocks.TOP, ngspice.standard_cells()]), where, "bands") as session:

        def trial(band, steps):
            """The band's frequency over TRIAL_CYCLES after TRIAL_SETTLE, in a new transient from
            its operating point with steps time points a cycle."""
            stop = TRIAL_SETTLE + (TRIAL_CYCLES + 1.5) / target
            text = session.command(*band_bits(band), "delete all", f"stop when time > {stop:.6e}", transient(steps))
            session.command("wrdata trial.txt v(ring_p) v(ring_n)")
            rises = crossings_of(where / "trial.txt")
            rises = rises[rises >= TRIAL_SETTLE]
            if rises.size < 3:
                raise MeasureError(f"band {band}: {rises.size} ring crossings in its trial; see {where}")
            measured[band] = (rises.size - 1) / (rises[-1] - rises[0])
            return text

        trial(FIRST_BAND, TRIAL_STEPS_PER_CYCLE)
        band, free = FIRST_BAND, None
        while len(measured) < BAND_TRIALS:
            following = null.next_band(measured, target, 1 << BAND_BITS, BAND_RATIO)
            if following in measured or abs(measured[band] / target - 1) < BAND_TOLERANCE / 2:
                break
            band = following
            free = (band, trial(band, STEPS_PER_CYCLE))
        band = min(measured, key=lambda code: abs(measured[code] - target))
        if abs(measured[band] / target - 1) > BAND_TOLERANCE:
            raise MeasureError(f"no band within {100 * BAND_TOLERANCE:.0f} % of {OUTPUT} MHz at vdd/2: "
                               + ", ".join(f"{code}: {value / 1e6:.1f} MHz" for code, value in sorted(measured.items())))

        # the bank's open plates keep the state that the trials left them in, so the chosen band
        # runs from its operating point, as the injection run starts
        end = PHASE_STOP + LEAD_MOST + (HALF * (PULSES - 1) + HALF // 2 + 4) / measured[band]
        if free is not None and free[0] == band:
            text = free[1]
            session.command("delete all", f"stop when time > {end:.6e}", "resume")
        else:
            text = session.command(*band_bits(band), "delete all", f"stop when time > {end:.6e}", transient())
        session.command("wrdata free.txt v(ring_p) v(ring_n)", "rusage all")
    state = loopmeas.initial_solution(text)
    return dict(band=band, measured=measured, crossings=crossings_of(where / "free.txt"), state=state)


PROBES = "v(ring_p) v(ring_n) v(pulse) v(ref_pd) v(ref_pd_b)"


def injection_run(where, free):
    """The ring injected at its own free-running frequency: the centred offset, the ring crossing
    that clocks the divided edge, and the timing of the reference path, in one run of ring,
    injector, pulsegen, outbuf and bias."""
    where = Path(where)
    band, marks = free["band"], free["crossings"]
    cells = RING_CELLS + ["pulsegen"]
    body = blocks.supply_source() + ordered(blocks.blocks(cells), cells) + blocks.tile_load()
    body += blocks.controls(OUTPUT, band=band, strength=STRENGTH) + blocks.kick(False)
    body += ["vctrl vctrl 0 {vdd/2}", f"rref ref_source ref_in {blocks.SOURCE_OHMS}",
             f"vref ref_source 0 pwl(0 0 {PULSE_EDGE:g} 0 {PULSE_EDGE + blocks.EDGE:g} {{vdd}})",
             OPERATING_POINT, f".save {PROBES}"]
    with ngspice.Session(ngspice.deck(f"injection at band {band}", "\n".join(body), [blocks.TOP, ngspice.standard_cells()]),
                         where, "injection") as session:
        session.command(f"stop when time > {PHASE_STOP:.4e}", transient())
        session.command("wrdata phase.txt v(ring_p) v(ring_n) v(pulse)")
        time, signals = edges.load(where / "phase.txt", ["p", "n", "pulse"])
        crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
        centres, _ = edges.pulse_centres(time, signals["pulse"], supply() / 2)
        delay = float(centres[0] - PULSE_EDGE)

        # placed pulses
        lead = delay + CENTRED_GUESS + blocks.EDGE
        if lead > LEAD_MOST:
            raise MeasureError(f"pulsegen's delay of {delay * 1e12:.0f} ps leaves the free-running run too short")
        first = int(np.searchsorted(marks, PHASE_STOP + lead))
        last = first + HALF * (PULSES - 1)
        if last + HALF // 2 + 2 >= marks.size:
            raise MeasureError(f"{marks.size} free-running crossings, the injection run needs {last + HALF // 2 + 3}")

        # both runs start alike, so their crossings before the first pulse agree unless the
        # ring's draws differ
        ring = float(np.mean(np.diff(marks[first:first + HALF + 1])))
        match = null.crossing_match(crossings, marks, centres[0] - ring / 2)
        if match > MATCH:
            raise MeasureError(f"the injection run's ring crosses {match * 1e12:.2f} ps from the free-running run's "
                               "before its first pulse, so their mismatch draws differ")
        late = crossings[(crossings >= PHASE_FROM) & (crossings <= PHASE_STOP)]
        if late.size < 2:
            raise MeasureError(f"{late.size} ring crossings from {PHASE_FROM * 1e9:.1f} to {PHASE_STOP * 1e9:.1f} ns")
        shift = -float(np.mean(edges.nearest_offsets(marks, late, ring)))

        pulses = marks[first + HALF * np.arange(PULSES)] + shift - CENTRED_GUESS
        stop = marks[last + HALF // 2 + 1] + shift
        session.command(f"alter @vref[pwl] = [ {blocks.edge_pwl(np.append(PULSE_EDGE, pulses - delay), supply())} ]",
                        "delete all", f"stop when time > {stop:.6e}", "resume")
        session.command(f"wrdata injection.txt {PROBES}", "rusage all")

    names = ["p", "n", "pulse", "ref_pd", "ref_pd_b"]
    time, signals = edges.load(where / "injection.txt", names)
    if time[-1] < stop - 1e-12:
        raise MeasureError(f"the injection run ended at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
    centres, widths = edges.pulse_centres(time, signals["pulse"], supply() / 2)
    if centres.size != PULSES + 1:
        raise MeasureError(f"{centres.size} pulses in the injection run, expected {PULSES + 1}")

    # the window's span of free-running crossings gives its period
    window = centres[1 + 2 * LOCK_PERIODS:]
    inside = marks[first + 2 * LOCK_PERIODS * HALF:last + HALF // 2 + 2]
    ring, _ = np.polyfit(np.arange(inside.size), inside, 1)
    period = DIVISION * ring
    start = window[0] - ring / 2
    end = start + WINDOW_PERIODS * period
    intervals = np.diff(inside)
    drift = (intervals[intervals.size // 2:].mean() - intervals[:intervals.size // 2].mean()) / ring

    offsets = loopmeas.injection_offsets(crossings, centres, ring)
    centred = loopmeas.centred(centres, offsets, ring, start, CENTRED_SPREAD, least=WINDOW_PERIODS)

    # the divided edge is clocked by the crossing a quarter reference period after the pulse; the
    # pulse itself moves the crossing under it by about 20 ps, so that one does not stand in
    counted = float(np.mean(edges.nearest_offsets(crossings, window + HALF / 2 * ring, ring)))
    reference = signals["ref_pd"] - signals["ref_pd_b"]
    return dict(
        period=period, ring=ring, drift=drift, delay=delay, match=match, shift=shift, centred=centred,
        counted=counted, replica=null.delay_after(time, reference, 0.0, centres, start, end),
        width=float(widths[1:].mean()),
        edge=null.edge_time(time, signals["ref_pd"], 0.1 * supply(), 0.9 * supply(), start, end),
    )


DIVIDED_PROBES = "v(ring_p) v(ring_n) v(clk_ring) v(div_out) v(div_out_b)"


def divided_path(where, free):
    """Delay from a ring crossing to the divided pair's crossings that it clocks, and the divided
    edges' 10 to 90 % time, with the chosen band driving outbuf and the divider."""
    where = Path(where)
    cells = RING_CELLS + ["divider"]
    body = blocks.supply_source() + ordered(blocks.blocks(cells), cells) + blocks.tile_load()
    body += blocks.controls(OUTPUT, band=free["band"], strength=STRENGTH) + blocks.kick(False)
    body += ["vctrl vctrl 0 {vdd/2}", "* injection idle", "vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}",
             "vpulse_rise pulse_rise 0 0", f".save {DIVIDED_PROBES}"]
    body = [line for line in body if not line.startswith(".ic")]
    body += [f".ic v({name})={value:.6g}" for name, value in sorted(free["state"].items())]
    ring = float(np.mean(np.diff(free["crossings"][-HALF:])))
    stop = DIVIDED_SETTLE + DIVIDED_FIRST * ring
    with ngspice.Session(ngspice.deck(f"divided path at band {free['band']}", "\n".join(body),
                                      [blocks.TOP, ngspice.standard_cells()]), where, "divided") as session:
        session.command(f"stop when time > {stop:.6e}", transient() + " uic")

        # the divider counts from its power-up state, so its first edges come at no set time
        while True:
            session.command(f"wrdata divided.txt {DIVIDED_PROBES}")
            time, signals = edges.load(where / "divided.txt", ["p", "n", "clock", "div", "div_b"])
            divided = signals["div"] - signals["div_b"]
            found = {direction: edges.crossings(time, divided, 0.0, direction) for direction in ("rise", "fall")}
            found = {direction: times[(times >= DIVIDED_SETTLE) & (times <= stop - DIVIDED_TAIL)]
                     for direction, times in found.items()}
            if all(times.size for times in found.values()):
                break
            if stop >= DIVIDED_SETTLE + DIVIDED_MOST * ring:
                raise MeasureError(f"div_out did not both rise and fall within {DIVIDED_MOST} ring periods; see {where}")
            stop += DIVIDED_MORE * ring
            session.command("delete all", f"stop when time > {stop:.6e}", "resume")
        session.command("rusage all")
    crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
    match = null.period_match(crossings, free["crossings"], HALF)
    if abs(match) > DIVIDED_MATCH:
        raise MeasureError(f"the divided-path run's ring period is {match * 1e6:.0f} ppm from the free-running run's "
                           "over the same cycles, so their mismatch draws differ")
    clocks = edges.crossings(time, signals["clock"], supply() / 2, "rise")
    delays = [null.triggered_delay(times, clocks, crossings) for times in found.values()]
    return dict(delay=float(np.mean(delays)), match=match,
                edge=null.edge_time(time, signals["div"], 0.1 * supply(), 0.9 * supply(), DIVIDED_SETTLE, stop))


def detector_lines():
    lines = blocks.blocks(["bias", "detector", "filter"], supplies={"detector": "vdd_det"})
    lines = [renamed(line, "ipd", "ipd_port") if line.startswith("xdetector") else line for line in lines]
    return [renamed(line, "vctrl", "vctrl_filter") for line in lines]


def static_codes(voltage):
    """Codes held still at an output voltage. Every code is run at 0.9 V for the DAC's figures, but a
    mismatch sample runs the bench's own code only, because its rows read nothing else."""
    if voltage != 0.9 or os.environ.get("SIGNOFF_SEED"):
        return (CODE,)
    return CODES


def static_body():
    """Detector, bias and filter with the inputs held still, for I_pd at each code and voltage."""
    body = blocks.supply_source() + ["vdet vdd_det 0 {vdd}"] + detector_lines()
    body += ["vref_pd ref_pd 0 0", "vref_pd_b ref_pd_b 0 {vdd}", "vdiv div_out 0 0", "vdiv_b div_out_b 0 {vdd}",
             "ven pd_en 0 {vdd}", "vcode1 ipd_code1 0 0", "vcode0 ipd_code0 0 0", "vpreset preset 0 0",
             "ven_bias en 0 {vdd}", "vsense ipd_port ipd 0", "vout ipd 0 0.9", SOLVER, ".control"]
    high = supply()
    for voltage in VOLTAGES:
        for code in static_codes(voltage):
            for state, level in (("equal", 0.0), ("unequal", high)):
                name = f"i_{state}_{code}_{label(voltage)}"
                body += [f"alter vout dc = {voltage}", f"alter vcode1 dc = {high if code & 2 else 0}",
                         f"alter vcode0 dc = {high if code & 1 else 0}", f"alter vdiv dc = {level}",
                         f"alter vdiv_b dc = {high - level}", "op", f"let {name} = i(vsense)",
                         f"echo \"{name} = $&{name}\""]
    return body + [".endc"]


def static_currents(where):
    log = ngspice.run(ngspice.deck("detector held still", "\n".join(static_body()), [blocks.TOP]), where, "static")
    values = ngspice.measures(log)
    currents = {}
    for voltage in VOLTAGES:
        for code in static_codes(voltage):
            key = f"{code}_{label(voltage)}"
            try:
                currents[key] = (values[f"i_equal_{key}"], values[f"i_unequal_{key}"])
            except KeyError as missing:
                raise MeasureError(f"static run gave no {missing}; see {where}") from None
    return currents


def clock(name, node, delay, period, edge, inverted):
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    return [f"v{name} {name}_source 0 pulse({low} {high} {delay:.6g} {edge:.4g} {edge:.4g} "
            f"{period / 2 - edge:.6g} {period:.10g})", f"r{name} {name}_source {node} {SOURCE_OHMS}"]


def detector_body(period, reference_edge, divided_edge):
    """The detector alone in quadrature, its output held at each voltage for SEGMENT in turn."""
    body = blocks.supply_source() + ["vdet vdd_det 0 {vdd}"] + detector_lines()
    body += [line for line in blocks.controls(OUTPUT, pd_en=[(0, 0), (ENABLE, 1)])
             if line.split()[1] in ("pd_en", "ipd_code1", "ipd_code0", "preset", "en")]
    first = 1e-9
    # a ramp's 10 to 90 % time is 0.8 of the ramp
    reference_edge, divided_edge = reference_edge / 0.8, divided_edge / 0.8
    body += ["* quadrature clocks through a gate's output resistance, edges as measured on the path"]
    body += clock("ref", "ref_pd", first, period, reference_edge, False)
    body += clock("ref_b", "ref_pd_b", first, period, reference_edge, True)
    body += clock("div", "div_out", first + period / 4, period, divided_edge, False)
    body += clock("div_b", "div_out_b", first + period / 4, period, divided_edge, True)
    points = ["0 0.9"]
    for index, voltage in enumerate(VOLTAGES[1:], start=1):
        points += [f"{index * SEGMENT:.6g} {VOLTAGES[index - 1]}", f"{index * SEGMENT + 1e-9:.6g} {voltage}"]
    body += ["vsense ipd_port ipd 0", f"vout ipd 0 pwl({' '.join(points)})"]
    stop = len(VOLTAGES) * SEGMENT
    return body + [SOLVER, ".control", f"tran {DETECTOR_STEP:.4g} {stop:.6g} 0 {DETECTOR_STEP:.4g}",
                   "wrdata detector.txt i(vsense) v(ref_pd) v(ref_pd_b) v(div_out) v(div_out_b) i(vdet)", "rusage all",
                   ".endc"]


def detector_run(where, period, path, divided, slopes):
    """The detector's own null at each voltage: the divided inputs' lag beyond quadrature at which
    its average current is zero, from the current over the last period of each segment."""
    folder = Path(where) / "alone"
    body = detector_body(period, path["edge"], divided["edge"])
    ngspice.run(ngspice.deck("detector alone in quadrature", "\n".join(body), [blocks.TOP]), folder, "detector")
    time, signals = edges.load(folder / "detector.txt", ["current", "ref_pd", "ref_pd_b", "div", "div_b", "supply"])
    reference = signals["ref_pd"] - signals["ref_pd_b"]
    divided = signals["div"] - signals["div_b"]
    results = {}
    for index, voltage in enumerate(VOLTAGES):
        stop = (index + 1) * SEGMENT
        last = null.period_average(time, signals["current"], period, stop, 1)
        before = null.period_average(time, signals["current"], period, stop - period, 1)
        skew = null.input_skew(time, reference, divided, 0.0, period, stop - period, stop)
        slope = slopes[label(voltage)]
        results[label(voltage)] = dict(
            own=null.null_offset(skew, last, slope), drift=(last - before) / slope,
            power=null.period_average(time, signals["supply"], period, stop, 1) * -supply())
    return results


def main():
    where = ngspice.folder("detector")
    free = choose_band(where / "bands")
    path = injection_run(where / "injection", free)
    divided = divided_path(where / "divided", free)
    currents = static_currents(where / "static")
    slopes = {label(voltage): null.xor_slope(*currents[f"{CODE}_{label(voltage)}"], path["period"])
              for voltage in VOLTAGES}
    own = detector_run(where, path["period"], path, divided, slopes)

    # the divided edge follows the counted crossing by the divided path's delay and the reference
    # edge follows the pulse by the replica's
    skew = path["counted"] + divided["delay"] - path["replica"]

    # the ring must move by the distance between the real inputs' lag and the lag that the
    # detector nulls at, so the null's distance from the centred point is their difference
    errors = {key: result["own"] - skew for key, result in own.items()}
    _, phase_error = null.worst(errors)
    print(f"phase_error_ps = {abs(phase_error) * 1e12:.2f}")
    for key in sorted(errors):
        print(f"null_{key}_ps = {errors[key] * 1e12:.2f}")
    print(f"null_spread_ps = {(max(errors.values()) - min(errors.values())) * 1e12:.2f}")
    _, drift = null.worst({key: result["drift"] for key, result in own.items()})
    print(f"null_drift_ps = {abs(drift) * 1e12:.2f}")
    for key in sorted(own):
        print(f"detector_own_null_{key}_ps = {own[key]['own'] * 1e12:.2f}")
    print(f"input_skew_ps = {skew * 1e12:.2f}")
    print(f"centred_offset_ps = {path['centred'] * 1e12:.2f}")
    print(f"counted_offset_ps = {path['counted'] * 1e12:.2f}")
    print(f"replica_delay_ps = {path['replica'] * 1e12:.2f}")
    print(f"divided_delay_ps = {divided['delay'] * 1e12:.2f}")
    print(f"band = {free['band']}")
    print(f"ring_mhz = {1e-6 / path['ring']:.3f}")
    print(f"free_running_drift_ppm = {path['drift'] * 1e6:.1f}")
    print(f"free_running_match_ps = {path['match'] * 1e12:.3f}")
    print(f"divided_period_match_ppm = {divided['match'] * 1e6:.0f}")
    print(f"bands_run = {len(free['measured'])}")
    print(f"pulse_width_ps = {path['width'] * 1e12:.1f}")
    print(f"pulse_delay_ps = {path['delay'] * 1e12:.1f}")
    for code in static_codes(0.9):
        equal, unequal = currents[f"{code}_09"]
        print(f"ipd_code{code}_ua = {(equal - unequal) / 2 * 1e6:.3f}")
    print(f"detector_power_uw = {own['09']['power'] * 1e6:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU seconds of the ngspice runs: {used.ru_utime + used.ru_stime:.1f}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
