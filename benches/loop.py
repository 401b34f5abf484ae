#!/usr/bin/env python3
"""Closed loop at 1200 and 600 MHz in the specification's two-run form, or on transistors alone (LOOP_FULL=1)."""

import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks
import cosim
import edges
import loopmeas
import ngspice
from blocks import EDGE, REFERENCE, RATIOS
from edges import MeasureError

RUNS = [int(run) for run in os.environ.get("LOOP_RUNS", "1200,600").split(",")]
# runs that start on the side that injection must pull against the drift
ADVERSE = {1200: True, 1000: False, 800: True, 600: False}
START_FRACTION = 0.42
STANDIN = blocks.ROOT / "model" / "behavioural" / "oscillator.sp"

FIRST = 10e-9
RELEASE = 100e-9
SPAN = 10 / REFERENCE
SEGMENT = 10 / REFERENCE
LEAST = int(0.9 * 2 * REFERENCE * SPAN)
LIMIT = blocks.LIMIT
TOLERANCE = 1e-12
SLIP_LIMIT = 20
# the centred run and run 2 trim the ring's frequency in their own decks, so the ring deck's
# Vctrl search need not chase its own noise of about 1e-4
TUNE_TOLERANCE = 5e-4
# the detector's inputs must be resolved: a coarser step leaves their edges to chance and the
# run hunts by tens of picoseconds
SETTLE_STEP = 20e-12

# run 2 starts the detector's working-point integrator from run 1's level, so run 1 is settled only
# once that level also rests (volts from one check to the next): after a code step it moves for
# about a microsecond, and run 2 would drift with it
DETECTOR_REST = 4e-3

FULL = os.environ.get("LOOP_FULL") == "1"
FULL_RELEASE = 200e-9
DRIFT = 2e-12

PERIODS = 10
WINDOW = (2, 10)
NOISE = 2e-12
COUNT_TOLERANCE = 1e-3
SIDEBANDS = 11

# detector nodes that sit at the output's level, moved with the held Vctrl from run 1's
FOLLOW = ("xdetector.a", "xdetector.o2")

# run 1 starts the logic in LOAD, PRELOAD_TIMER cycles in, so that it releases the preset and
# enables the detector on the edge at RELEASE; the short TRACK puts the strength step inside the run
PRELOAD_TIMER = 10
TRACK_CYCLES = 16
LOGIC_SLACK = 1e-9
SETTLING_BRIDGED = ["en", "pd_en", "preset", "ipd_code1", "ipd_code0", "lock"]
SETTLING_DUMPED = [*(f"rdata{bit}" for bit in (7, 6, 5, 4)), *(f"addr{bit}" for bit in (3, 2, 1, 0)),
                   "preset", "pd_en", "strength2", "strength1", "strength0", "ipd_code1", "ipd_code0", "lock"]
# the logic's outputs reach the top's nets after d_cosim has run it once, so the bench holds them
# at the preloaded levels until then
HOLD_CONTROLS = 3e-9

LOG = None


def log(text):
    if LOG is not None:
        print(text, file=LOG, flush=True)


def settling(output, tuned, centre, where):
    """Run 1: the behavioural oscillator with transistor bias, detector and filter, checked every
    ten reference periods until the settling test holds."""
    target = output * 1e6
    period = 1 / target
    gain, curvature = blocks.fit(tuned)
    drift = tuned["measured"][tuned["band"]] - target
    vtarget = standin_target(tuned["vmid"], drift, gain, curvature)
    side = 1 if ADVERSE[output] else -1
    start = side * np.sign(drift) * START_FRACTION
    div, pd = centre["div_out"], centre["ref_pd"]
    parameters = (f"ftarget={target:.6e} vtarget={vtarget:.6f} gain={gain:.6e} curvature={curvature:.6e} "
                  f"lock={centre['lock']:.6e} fref={REFERENCE:.6e} first={FIRST:.6e} pd_delay={pd['delay']:.6e} "
                  f"pd_high={pd['high']:.6e} div_delay={div['delay']:.6e} div_high={div['high']:.6e} "
                  f"edge={0.5 * (pd['edge'] + div['edge']):.6e}")
    body = blocks.supply_source() + blocks.blocks(["bias", "detector", "filter"])
    body += ["* ring, outbuf, divider and pulse timing: behavioural stand-in fitted at this corner",
             f"xoscillator vdd 0 vctrl ref_pd ref_pd_b div_out div_out_b phase oscillator {parameters}"]
    body += blocks.controls(output, band=tuned["band"], strength=blocks.STRENGTH, en=None, pd_en=None, preset=None,
                            ipd_code=None)

    # logic started in LOAD, driving en, preset, pd_en and ipd_code
    logic = {**cosim.preload("LOAD", RATIOS[output]["ratio"], tuned["band"], timer=PRELOAD_TIMER),
             "TRACK_CYCLES": TRACK_CYCLES}
    cosim.build(where, logic)
    cosim.stimulus(where / cosim.STIMULUS, cosim.EARLIEST_RELEASE)
    supply = blocks.vdd()
    held = {name: level for name, level in cosim.levels(logic, supply).items() if name in SETTLING_BRIDGED}
    body += blocks.reference(FIRST, node="ref_clk")
    body += ["* logic inputs and lock output, estimates", "clogic_ref_clk ref_clk 0 5f", "clogic_lock lock 0 5f"]
    body += cosim.lines(supply, sampled=("ref_clk", "div_out"), bridged=SETTLING_BRIDGED)
    body += ["* logic outputs held through the operating point", *blocks.holds(held)]
    detector_nodes = [f"xdetector.{net}" for net in blocks.inner_nets("detector")]
    body += [f".ic v(phase)={start:.6f}", ".save v(phase) v(vctrl) " + " ".join(f"v({node})" for node in detector_nodes)]
    log(f"{output} MHz run 1: start {-start * period * 1e12:+.0f} ps from the centred point "
        f"({'against' if ADVERSE[output] else 'with'} the drift of {drift / 1e6:+.2f} MHz at vmid)")
    pulses = FIRST + centre["pulse_delay"] + np.arange(int(LIMIT * 2 * REFERENCE) + 4) / (2 * REFERENCE)
    state = None
    phases = []
    integrator = None
    with ngspice.Session(blocks.deck(f"settling at {output} MHz, behavioural oscillator", body, [STANDIN]), where,
                         "settling") as session:
        session.command(*cosim.commands(), f"stop when time > {HOLD_CONTROLS:.6e}",
                        f"tran {SETTLE_STEP:.4e} {LIMIT + SEGMENT:.4e} 0 {SETTLE_STEP:.4e}")
        now = RELEASE + 2 * SPAN
        session.command(*blocks.release(held), "delete all", f"stop when time > {now:.6e}", "resume")
        while True:
            now = session.value("time[length(time)-1]")
            fresh = pulses[len(phases):][pulses[len(phases):] <= now]
            found = session.measures([f"meas tran phase{k} find v(phase) at={time:.12g}"
                                      for k, time in enumerate(fresh, len(phases))])
            phases += [found[f"phase{k}"] for k in range(len(phases), len(phases) + fresh.size)]
            means = session.measures([f"meas tran vctrl_mean avg v(vctrl) from={now - SPAN:.12g} to={now:.12g}",
                                      f"meas tran integrator_mean avg v({blocks.DETECTOR_STATE}) from={now - SPAN:.12g} "
                                      f"to={now:.12g}"])
            vctrl, previous, integrator = means["vctrl_mean"], integrator, means["integrator_mean"]
            centres = pulses[:len(phases)]
            offsets = -loopmeas.fold(np.array(phases)) * period
            ready, _ = loopmeas.settled(centres, offsets, 0.0, period, RELEASE, SPAN, TOLERANCE, LEAST)
            resting = previous is not None and abs(integrator - previous) < DETECTOR_REST
            ready = ready and resting
            slipped = loopmeas.slips(centres, offsets, period, RELEASE)
            error = float(np.mean(offsets[centres >= now - SPAN]))
            log(f"{output} MHz run 1 check at {now * 1e9:.0f} ns: offset {error * 1e12:+.2f} ps, "
                f"vctrl {vctrl:.4f} V, detector integrator {integrator:.4f} V, {slipped} slips after release, "
                f"{'settled' if ready else 'settling'}")
            if ready or now >= LIMIT or slipped >= SLIP_LIMIT:
                # run 2 releases the loop state at the mid-point of a detector phase, where the
                # 200 MHz ripple passes its mean, so the state is taken as the mean of the last period
                averages = session.measures([f"meas tran level{k} avg v({node}) from={now - 1 / REFERENCE:.12g} to={now:.12g}"
                                             for k, node in enumerate(detector_nodes)])
                detector = {node: averages[f"level{k}"] for k, node in enumerate(detector_nodes)}
                state = dict(settled=bool(ready), time=float(now), vctrl=vctrl, detector=detector, offset=error,
                             slips=slipped, start=abs(start) * period, vtarget=vtarget, gain=gain, curvature=curvature)
                break
            session.command("delete all", f"stop when time > {now + SEGMENT:.6e}", "resume")
        session.command("wrdata settling.txt v(phase) v(vctrl)",
                        "eprvcd " + " ".join(cosim.digital(name) for name in SETTLING_DUMPED) + " > logic.vcd")
    cosim.check((where / "settling.log").read_text(), where, "settling")
    state["logic"] = settling_logic(cosim.vcd(where / "logic.vcd"), state["time"])
    return state


def settling_logic(changes, stop):
    """The logic's part in run 1: its states, the preset release, the detector enable and the
    strength step, with a check that the release is the bench's."""
    found = cosim.states(changes, since=FIRST)
    release = cosim.edge(changes, cosim.digital("preset"), "fall")
    enable = cosim.edge(changes, cosim.digital("pd_en"), "rise")
    if release is None or enable is None:
        raise MeasureError("the logic never released the preset or enabled the detector in run 1")
    if abs(release - RELEASE) > LOGIC_SLACK or abs(enable - RELEASE) > LOGIC_SLACK:
        raise MeasureError(f"the logic released the preset at {release * 1e9:.2f} ns and enabled the detector at "
                           f"{enable * 1e9:.2f} ns, not at the settling test's {RELEASE * 1e9:.0f} ns")
    strength = [cosim.digital(f"strength{bit}") for bit in (2, 1, 0)]
    codes = [cosim.digital(f"ipd_code{bit}") for bit in (1, 0)]
    step = cosim.edge(changes, strength[-1], "fall", release)
    return dict(states=[(float(moment), name) for moment, name in found], release=release, enable=enable,
                step=step, strength=cosim.word(changes, strength, stop), code=cosim.word(changes, codes, stop),
                first_code=cosim.word(changes, codes, release), end=cosim.state_at(changes, stop))


def standin_target(vmid, drift, gain, curvature):
    """The stand-in's Vctrl for the target, placed so that it runs drift off the target at vmid."""
    if curvature == 0:
        return vmid - drift / gain
    roots = np.roots([curvature, gain, -drift])
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise MeasureError(f"the ring's fit never reaches a drift of {drift / 1e6:.2f} MHz")
    return float(vmid - roots[np.argmin(np.abs(roots - drift / gain))])


def transistors(output, tuned, centre, state, where):
    """Run 2: the whole top on transistors for ten reference periods, started in lock.

    The top starts from the centring deck's initial levels with run 1's filter and detector state,
    without an operating point. Vctrl is held where the free run's ring would run at run 1's
    frequency in run 2's window, and moved by one secant step in this deck. The detector is on
    throughout and the loop state is held past the first divided edge, so that the detector never
    sees the divider's free count and its enable never kicks the filter. The state is released
    midway between that edge and the next ref_pd edge, where the ripple on C1 passes its mean.
    """
    probes = "v(xilcm.ring_p) v(xilcm.ring_n) v(xilcm.pulse) v(slip) v(div_out) v(clk_out) i(vip) v(xilcm.vctrl)"
    gain, curvature = state["gain"], state["curvature"]
    change = state["vctrl"] - state["vtarget"]
    frequency = output * 1e6 + gain * change + curvature * change ** 2
    held = tuned["vctrl"] + (frequency - centre["window_frequency"]) / blocks.fit(tuned)[0]
    measured = frequency + centre["slowing"]
    detector = dict(state["detector"])
    for node in FOLLOW:
        detector[node] += held - state["vctrl"]
    first = blocks.start_in_lock(output, tuned["band"], held, state["offset"], centre,
                                 PERIODS / REFERENCE + EDGE, where, probes, name="transistors",
                                 trim=(measured, gain), detector=detector, follow=FOLLOW, enable_after=None,
                                 hold_after=0.5 * (centre["div_out"]["delay"] + centre["ref_pd"]["delay"] + 0.5 / REFERENCE),
                                 state=blocks.in_top(centre["state"]),
                                 trim_steps=1, options=[".option klu"],
                                 log=lambda text: log(f"{output} MHz run 2: {text}"),
                                 logic=cosim.preload("LOCKED", RATIOS[output]["ratio"], tuned["band"], restart=True))
    names = ["ring_p", "ring_n", "pulse", "slip", "div_out", "clk_out", "current", "vctrl"]
    time, signals = edges.load(where / "transistors.txt", names)
    figures = judge(output, time, signals, first, centre, tuned, blocks.vdd())
    figures["logic"] = locked_logic(cosim.vcd(where / "logic.vcd"), first, first + PERIODS / REFERENCE)
    return figures


def locked_logic(changes, first, stop):
    """The logic's part in run 2: its lock output at stop and when it fell, its states from the
    first edge on, and the end of the divider's restart."""
    bit, fell = cosim.lock_bit(changes, stop)
    found = cosim.states(changes, since=first)
    start = cosim.edge(changes, cosim.digital("lock"), "rise", first)
    restart = cosim.edge(changes, cosim.digital("div_sync"), "fall", first)
    return dict(lock=bit, fell=fell, states=[(float(moment), name) for moment, name in found],
                end=cosim.state_at(changes, stop), start=start, restart=restart, first=first)


def judge(output, time, signals, first, centre, tuned, supply):
    """Figures of run 2 from its waveforms."""
    target = output * 1e6
    period = 1 / target
    begin, end = first + WINDOW[0] / REFERENCE, first + WINDOW[1] / REFERENCE
    rises = loopmeas.stage_crossings(time, signals["ring_p"], signals["ring_n"])
    centres, _ = edges.pulse_centres(time, signals["pulse"], supply / 2)
    offsets = loopmeas.injection_offsets(rises, centres, period)
    window = loopmeas.final_window(centres, offsets, centre["centred"], period, begin, end - begin,
                                   int(0.9 * 2 * (end - begin) * REFERENCE))
    count = loopmeas.divided_count(time, signals["div_out"], signals["slip"], supply, begin, end, REFERENCE,
                                   COUNT_TOLERANCE)
    count["slip"] = count["slip"] or bool(np.any(signals["slip"][time >= begin] > supply / 2))
    count["right"] = count["right"] and not count["slip"]
    sign = loopmeas.correction(centres, offsets, centre["centred"], period, first, REFERENCE, range(*WINDOW), NOISE)
    figures = dict(error=window[0], drift=window[1], worst=window[2], count=count, sign=sign)
    if output == 1200:
        figures["spur"] = loopmeas.spur_dbc(time, signals["clk_out"], begin, WINDOW[1] - WINDOW[0], REFERENCE, target, SIDEBANDS)
        figures["sidebands"] = [loopmeas.spur_dbc(time, signals["clk_out"], begin, WINDOW[1] - WINDOW[0], REFERENCE, target,
                                                  SIDEBANDS, only=order) for order in (1, 2)]
        figures["power"] = loopmeas.mean_power(time, -signals["current"], begin, end, supply)
    return figures


def full(output, tuned, centre, where):
    """The whole top on transistors from preset codes, Vctrl at vmid and the ring 0.42 of a period
    from the centred point on the side of its drift, until the settling test holds, then one more
    span as the final window (make loop-full)."""
    target = output * 1e6
    period = 1 / target
    tick = blocks.step(output)
    supply = blocks.vdd()
    drift = tuned["points"][0][1] - target
    fraction = -np.sign(drift) * START_FRACTION
    body = blocks.supply_source() + blocks.top() + blocks.tile_load()
    body += blocks.controls(output, band=tuned["band"], strength=blocks.STRENGTH, pd_en=None, preset=None)
    body += ["vpd_en pd_en 0 pwl(0 0 1 0)", "vpreset preset 0 pwl(0 {vdd} 1 {vdd})",
             f"vref ref_source 0 pulse(0 {{vdd}} 1 {EDGE:g} {EDGE:g} 1 2)", f"rref ref_source ref_in {blocks.SOURCE_OHMS}"]
    levels = blocks.kick_levels(RATIOS[output]["n"] % 2, "xilcm.")
    body += ["* ring kick", *blocks.holds(levels)]
    probes = "v(xilcm.ring_p) v(xilcm.ring_n) v(xilcm.pulse) v(slip) v(clk_out) i(vip) v(xilcm.vctrl)"
    body += [f".save {probes}"]
    names = ["ring_p", "ring_n", "pulse", "slip", "clk_out", "current", "vctrl"]
    with ngspice.Session(blocks.deck(f"closed loop at {output} MHz from preset, transistors", body), where, "full") as session:
        session.command(blocks.OPERATING_POINT, "stop when time > 1e-12", f"tran {tick:.4e} {LIMIT + 3 * SPAN:.4e} 0 {tick:.4e}")
        session.command(*blocks.release(levels), "delete all", f"stop when time > {blocks.PRE_RUN:.4e}", "resume")
        session.command("wrdata free.txt v(xilcm.ring_p) v(xilcm.ring_n)")
        first = loopmeas.first_edge(blocks.ring_crossings(where / "free.txt"), blocks.PRE_RUN, centre["pulse_delay"] + EDGE / 2,
                                    centre["centred"], fraction, blocks.PRE_RUN + 1e-9)
        release = first + FULL_RELEASE
        # a pulse source, because alter takes no PWL as long as microseconds of reference edges
        session.command(f"alter @vref[pulse] = [ 0 {supply} {first:.12g} {EDGE:g} {EDGE:g} "
                        f"{0.5 / REFERENCE - EDGE:.12g} {1 / REFERENCE:.12g} ]",
                        f"alter @vpd_en[pwl] = [ 0 0 {release:.12g} 0 {release + EDGE:.12g} {supply} 1 {supply} ]",
                        f"alter @vpreset[pwl] = [ 0 {supply} {release:.12g} {supply} {release + EDGE:.12g} 0 1 0 ]",
                        "delete all", f"stop when time > {release + 2 * SPAN:.6e}", "resume")
        settled = None
        while True:
            session.command(f"wrdata full.txt {probes}")
            time, signals = edges.load(where / "full.txt", names)
            now = float(time[-1])
            rises = loopmeas.stage_crossings(time, signals["ring_p"], signals["ring_n"])
            centres, _ = edges.pulse_centres(time, signals["pulse"], supply / 2)
            offsets = loopmeas.injection_offsets(rises, centres, period)
            if settled is None:
                ready, _ = loopmeas.settled(centres, offsets, centre["centred"], period, release, SPAN, TOLERANCE, LEAST)
                slipped = loopmeas.slips(centres, edges.wrap(offsets - centre["centred"], period), period, release)
                late = edges.wrap(offsets[centres >= now - SPAN] - centre["centred"], period)
                log(f"{output} MHz full check at {now * 1e9:.0f} ns: offset {np.mean(late) * 1e12:+.2f} ps, "
                    f"{slipped} slips after release, {'settled' if ready else 'settling'}")
                if ready:
                    settled = now
                elif now >= LIMIT or slipped >= SLIP_LIMIT:
                    break
                stop = now + (SPAN + EDGE if ready else SEGMENT)
                session.command("delete all", f"stop when time > {stop:.6e}", "resume")
                continue
            break
    start, _ = loopmeas.start_offset(rises, centres[0], centre["centred"], centres[0] - 0.5 * period)
    figures = dict(start=abs(start), settled=settled is not None)
    if settled is not None:
        error, drift, worst = loopmeas.final_window(centres, offsets, centre["centred"], period, settled, SPAN,
                                                    int(0.9 * 2 * REFERENCE * SPAN))
        keep = (time >= settled) & (time <= settled + SPAN)
        figures.update(error=error, drift=drift, worst=worst, slip=bool(np.any(signals["slip"][keep] > supply / 2)))
        if output == 1200:
            figures["spur"] = loopmeas.spur_dbc(time, signals["clk_out"], settled, int(round(SPAN * REFERENCE)),
                                                REFERENCE, target, SIDEBANDS)
            figures["power"] = loopmeas.mean_power(time, -signals["current"], settled, settled + SPAN, supply)
    return figures


def measure(output):
    base = ngspice.folder(f"loop{output}")

    # a fresh ring keeps slowing for microseconds as its bank settles, so run 2 trims for the
    # frequency that it must have in its window, not at its trim, from the free run's own drift
    def centre_blocks(tuned, free):
        centre = blocks.centring(output, tuned, free, base / "centring")
        divided = blocks.divided_path(output, tuned, free, base / "divided")
        first = blocks.PRE_RUN + blocks.TUNE_SETTLE + EDGE
        window = free.frequency(first + WINDOW[0] / REFERENCE, first + WINDOW[1] / REFERENCE)
        slowing = free.frequency(blocks.PRE_RUN - blocks.TRIM_MEASURE, blocks.PRE_RUN) - window
        return {**centre, **blocks.path_figures(centre, divided), "divided": divided, "slowing": slowing,
                "window_frequency": window}

    tuned = blocks.tuning(output, base / "tuning", TUNE_TOLERANCE, then=centre_blocks)
    centre = tuned.pop("then")
    log(f"{output} MHz blocks: band {tuned['band']} at vmid {tuned['vmid']:.4f} V "
        f"({tuned['measured'][tuned['band']] / 1e6:.2f} MHz); free-running at {tuned['frequency'] / 1e6:.4f} MHz "
        f"with vctrl {tuned['vctrl']:.4f} V; gain {blocks.fit(tuned)[0] / 1e6:.0f} MHz/V")
    log(f"{output} MHz blocks: centred offset {centre['centred'] * 1e12:.2f} ps after {centre['pulses']} pulses at the "
        f"ring's own {centre['free_running'] / 1e6:.3f} MHz (free run matched within {centre['match'] * 1e12:.2f} ps), "
        f"pull {centre['pull']:.3f} of the error a pulse from a start {centre['start'] * 1e12:.1f} ps off with the "
        f"pulses {centre['lead'] * 1e12:.0f} ps ahead (lock range {centre['lock'] / 1e6:.1f} MHz); the free run "
        f"slows by {centre['slowing'] / 1e6:.2f} MHz from run 2's trim to its window")
    log(f"{output} MHz blocks: pulse centre {centre['pulse_delay'] * 1e12:.1f} ps (falling edge "
        f"{centre['pulse_fall_delay'] * 1e12:.1f} ps) and width {centre['pulse_width'] * 1e12:.1f} ps, ref_pd "
        f"{centre['ref_pd']['delay'] * 1e12:.1f} ps, div_out {centre['div_out']['delay'] * 1e12:.1f} ps after the "
        f"reference edge (counted crossing {centre['counted_rise'] * 1e12:.1f} ps, divided path "
        f"{centre['divided']['rise'] * 1e12:.1f} ps)")
    if FULL:
        result = dict(tuned=tuned, centre=centre, full=full(output, tuned, centre, base / "full"))
        (base / "result.json").write_text(json.dumps(result, indent=1, default=float))
        return result
    state = settling(output, tuned, centre, base / "settling")
    log(f"{output} MHz run 1: {'settled' if state['settled'] else 'not settled'} at {state['time'] * 1e9:.0f} ns, "
        f"offset {state['offset'] * 1e12:+.2f} ps, vctrl {state['vctrl']:.4f} V, detector integrator "
        f"{state['detector'][blocks.DETECTOR_STATE]:.4f} V")
    log(f"{output} MHz run 1 logic: {settling_text(state['logic'])}")
    result = dict(tuned=tuned, centre=centre, state=state)
    (base / "result.json").write_text(json.dumps(result, indent=1, default=float))
    if state["settled"]:
        result["run2"] = transistors(output, tuned, centre, state, base / "transistors")
        run2 = result["run2"]
        log(f"{output} MHz run 2: offset {run2['error'] * 1e12:+.2f} ps, drift {run2['drift'] * 1e12:+.2f} ps, "
            f"worst {run2['worst'] * 1e12:.1f} ps; div_out {run2['count']['frequency'] / 1e6:.4f} MHz, slip "
            f"{'high' if run2['count']['slip'] else 'low'}; offset moving at most {run2['sign']['largest'] * 1e12:.2f} and "
            f"last {run2['sign']['last'] * 1e12:.2f} ps a period, {'in one direction' if run2['sign']['one_way'] else 'both ways'} "
            f"over the second half ({'right' if run2['sign']['right'] else 'wrong'} sign); "
            "period means " + ", ".join(f"{value * 1e12:+.1f}" for value in run2["sign"]["means"]) + " ps"
            + ("; sidebands at 100 and 200 MHz {:.1f} and {:.1f} dBc".format(*run2["sidebands"]) if "sidebands" in run2 else ""))
        log(f"{output} MHz run 2 logic: {locked_text(run2['logic'])}")
    (base / "result.json").write_text(json.dumps(result, indent=1, default=float))
    return result


def settling_text(logic):
    states = ", ".join(f"{name} at {moment * 1e9:.1f} ns" for moment, name in logic["states"])
    step = (f"strength steps to {logic['strength']} and the detector code from {logic['first_code']} to "
            f"{logic['code']} at {logic['step'] * 1e9:.1f} ns" if logic["step"] is not None else
            f"no strength step (strength {logic['strength']}, detector code {logic['code']})")
    return (f"{states} (status register, a cycle late); preset released at {logic['release'] * 1e9:.2f} ns and detector enabled at "
            f"{logic['enable'] * 1e9:.2f} ns (settling test from {RELEASE * 1e9:.0f} ns); {step}; {logic['end']} at the "
            "end. Strength and div_sync reach no block in run 1: the stand-in keeps the lock range of strength "
            f"{blocks.STRENGTH} and restarts its own divider")


def locked_text(logic):
    after = lambda moment: f"{(moment - logic['first']) * 1e9:.2f} ns after the first edge"
    start = f"started in LOCKED {after(logic['start'])}" if logic["start"] is not None else "lock never rose"
    restart = (f"div_sync fell {after(logic['restart'])}, and the divider counts freely from the next rising-edge "
               "pulse" if logic["restart"] is not None else
               "div_sync never fell, so the divider restarted at every rising-edge pulse")
    fell = f", fell {after(logic['fell'])}" if logic["fell"] is not None else ""
    return f"{start}; lock bit {logic['lock']}{fell}, {logic['end']} at the end; {restart}"


def figures(output, result):
    if "full" in result:
        return full_figures(output, result["full"])
    state, run2 = result["state"], result.get("run2")
    locked = loopmeas.locked(state["settled"], run2 and run2["count"]["right"], run2 and run2["sign"]["right"],
                             run2 and run2["worst"], 1 / (output * 1e6))
    values = dict(locked=int(locked), start_error_ps=state["start"] * 1e12,
                  phase_error_ps=loopmeas.unless_unlocked(locked, run2 and abs(run2["error"]) * 1e12),
                  logic_locked=float(run2["logic"]["lock"]) if run2 else float("nan"))
    if output == 1200:
        values["spur_dbc"] = loopmeas.unless_unlocked(locked, run2 and run2["spur"])
        values["power_mw"] = loopmeas.unless_unlocked(locked, run2 and run2["power"] * 1e3)
    return values


def full_figures(output, run):
    """Figures of the full transistor settling: lock needs the settling test, a steady final window
    and slip low throughout it."""
    steady = run["settled"] and abs(run["drift"]) < DRIFT and not run["slip"]
    locked = loopmeas.locked(steady, True, True, run.get("worst"), 1 / (output * 1e6))
    values = dict(locked=int(locked), start_error_ps=run["start"] * 1e12,
                  phase_error_ps=loopmeas.unless_unlocked(locked, run.get("error") and abs(run["error"]) * 1e12))
    if output == 1200:
        values["spur_dbc"] = loopmeas.unless_unlocked(locked, run.get("spur"))
        values["power_mw"] = loopmeas.unless_unlocked(locked, run.get("power") and run["power"] * 1e3)
    return values


def main():
    global LOG
    blocks.vdd()
    ngspice.corner()
    LOG = open(Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop.log", "w")
    with ThreadPoolExecutor(max_workers=ngspice.workers()) as pool:
        futures = {output: pool.submit(measure, output) for output in RUNS}
    failed, results = [], {}
    for output, future in futures.items():
        try:
            results[output] = figures(output, future.result())
        except MeasureError as error:
            failed.append(f"{output} MHz: {error}")
    for output in RUNS:
        for name, value in results.get(output, {}).items():
            print(f"{name} = {value:.6g}")
            print(f"{name}_{output} = {value:.6g}")
    how, first, second = ("settling and final window", "full run", "final window") if FULL else \
        ("run 1 settling, run 2 count and sign", "run 1", "run 2")
    for output, values in results.items():
        logic = f"; logic lock bit {values['logic_locked']:.0f} (run 2)" if "logic_locked" in values else ""
        log(f"{output} MHz: locked {values['locked']} ({how}){logic}; start error "
            f"{values['start_error_ps']:.0f} ps ({first}); phase error {values['phase_error_ps']:.2f} ps ({second})"
            + (f"; spur {values['spur_dbc']:.1f} dBc, power {values['power_mw']:.2f} mW ({second})" if output == 1200 else ""))
    base = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    for where, seconds in sorted(ngspice.USAGE):
        log(f"cpu {Path(where).resolve().relative_to(base)}: {seconds:.1f} s")
    log(f"cpu of every ngspice session: {sum(seconds for _, seconds in ngspice.USAGE) / 60:.2f} min")
    for message in failed:
        log(message)
        print(message, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
