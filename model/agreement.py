"""The model against the transistor loop at 600 MHz, on a 100 ps reference phase step and on a 0.5 %
frequency step."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks
import edges
import fit
import loop
import loopmeas
import ngspice
import readout
from edges import MeasureError

OUTPUT = 600
STEP = 100e-12

# the divider is restarted on the first rising-edge pulse and then left to count, as the logic does
# it. The detector is enabled while the filter is still held, because the charge of its enable
# dropped ipd by about 80 mV and moved the ring by up to 2 % when it went into C1
SYNC = 0.5 / blocks.REFERENCE
ENABLE = 0.25 / blocks.REFERENCE
RESTARTED = 0.125 / blocks.REFERENCE
# the filter is released at the first mean of the ripple HOLD after the first edge, and the step
# moves the rising edge STEP_EDGE after it
HOLD = 0.75 / blocks.REFERENCE
STEP_EDGE = 3 / blocks.REFERENCE
COMPARED = 4
BASELINE = 2
TRIM_STEPS = 1
# pulses of the two runs before the step may differ by this much at most
SAME = 1e-12

# the frequency step runs until the loop bench's own settling test holds, read every SEGMENT
FREQUENCY_STEP = 0.005
FREQUENCY_LIMIT = 4e-6
FREQUENCY_PULSES = 8
SEGMENT = 10 / blocks.REFERENCE
PROBES = "v(xilcm.ring_p) v(xilcm.ring_n) v(xilcm.pulse)"
DETECTOR_PROBES = "v(div_out) v(xilcm.div_out_b) v(xilcm.ref_pd) v(xilcm.ref_pd_b)"
FILTER = ("xilcm.vctrl", "xilcm.ipd")


def read_offsets(path, period, supply):
    """Pulse centres and the ring's offset once each pulse has acted in full."""
    time, signals = edges.load(path, ["p", "n", "pulse"])
    crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
    centres, _ = edges.pulse_centres(time, signals["pulse"], supply / 2)
    centres = centres[centres + period < crossings[-1]]
    return centres, fit.offsets_after(crossings, centres, period)


def transistor_errors(stepped, unstepped, period, step_edge, pulse_delay, supply):
    """Injection-point errors at each pulse after the step: the stepped run's offsets less those of
    the same pulses in a run without the step, so that the loop's own movement after its start
    cancels. The runs must agree before the step. step_edge is the first moved reference edge."""
    centres, offsets = read_offsets(stepped, period, supply)
    plain_centres, plain = read_offsets(unstepped, period, supply)
    return errors_after_step(centres, offsets, plain_centres, plain, period, step_edge, pulse_delay)


def errors_after_step(centres, offsets, plain_centres, plain, period, step_edge, pulse_delay):
    """transistor_errors on the pulse centres and offsets of the two runs; also returns the
    differences before the step."""
    first = int(np.searchsorted(centres, step_edge + pulse_delay - 0.25 / blocks.REFERENCE))
    count = first + COMPARED
    if offsets.size < count or plain.size < count or first < BASELINE:
        raise MeasureError(f"{offsets.size} and {plain.size} pulses with the step at pulse {first}: too few")
    if np.any(np.abs(centres[:first] - plain_centres[:first]) > SAME):
        raise MeasureError("the runs with and without the step have their pulses at different times before the step")
    difference = edges.wrap(offsets[:count] - plain[:count], period)
    if np.any(np.abs(difference[:first]) > SAME):
        raise MeasureError(f"the runs differ by {np.abs(difference[:first]).max() * 1e12:.2f} ps before the step")
    return difference[first:], difference[:first]


def release_time(time, signals, after, half):
    """The first time after after that lies midway between a div_out edge and the next ref_pd edge,
    where the ripple on C1 passes its mean. Both are timed as pairs, as the detector's cells switch."""
    divided = np.sort(np.concatenate([edges.crossings(time, signals["div"] - signals["div_b"], 0.0, direction)
                                      for direction in ("rise", "fall")]))
    reference = np.sort(np.concatenate([edges.crossings(time, signals["ref"] - signals["ref_b"], 0.0, direction)
                                        for direction in ("rise", "fall")]))
    if divided.size == 0 or reference.size == 0:
        raise MeasureError(f"{divided.size} div_out and {reference.size} ref_pd edges before the release")
    last = divided[-1]
    following = reference[-1] + half * np.ceil((last - reference[-1]) / half + 1e-9)
    middle = 0.5 * (last + following)
    return float(middle + half * max(0, np.ceil((after - middle) / half)))


def initial_levels(injection_log):
    """Node levels of the whole top from the fit's injection run (bias, pulsegen, ring and outbuf),
    renamed into the top, with the controls that the agreement's deck sets otherwise at its start.

    Every node that is driven at the start needs its level too: under uic a supply left at zero
    charges every capacitor to it in the first step, and the ring then died away at tt.
    """
    try:
        text = Path(injection_log).read_text()
    except OSError as error:
        raise MeasureError(f"no initial levels: {error}") from None
    levels = {name: level for name, level in blocks.in_top(loopmeas.initial_solution(text)).items() if name not in FILTER}
    supply = blocks.vdd()
    codes = dict(pd_en=0, div_sync=0, **{f"strength{bit}": (blocks.STRENGTH >> bit) & 1 for bit in range(3)})
    levels.update({name: supply * level for name, level in codes.items() if name in levels})
    return levels


def detector_levels(setting, where):
    """Inner nodes of the detector at the operating point of bias, detector and filter, with pd_en
    low and the filter held at the setting's Vctrl."""
    body = blocks.supply_source() + blocks.blocks(["bias", "detector", "filter"])
    body += blocks.controls(OUTPUT, band=setting["band"], strength=blocks.STRENGTH, pd_en=0)
    body += ["vref_pd ref_pd 0 0", "vref_pd_b ref_pd_b 0 {vdd}", "vdiv div_out 0 0", "vdiv_b div_out_b 0 {vdd}"]
    body += blocks.holds({"vctrl": f"{setting['vctrl']:.6f}", "ipd": f"{setting['vctrl']:.6f}"})
    with ngspice.Session(blocks.deck(f"detector state at {OUTPUT} MHz", body), where, "detector") as session:
        text = session.command("op", "print all")
    found = re.findall(r"(?m)^(xdetector\.\S+) = ([-+]?\d[\d.eE+-]*)", text)
    if not found:
        raise MeasureError(f"the detector's operating point printed no inner node; see {Path(where) / 'detector.log'}")
    return {f"xilcm.{name}": float(value) for name, value in found}


def start_levels(folder, setting, where):
    """Levels of every node of the whole top for a start without an operating point: the fit's
    injection run, the detector's operating point and the divider's own DC state.

    The divider is not left at its power-up state, because from there its restart on the first
    pulse came 0.2 ns after its own free-running edge at tt and div_out then stood still for 7 ns.
    """
    divider = {f"xilcm.xdivider.{node}": level for node, level in blocks.divider_state(OUTPUT, where).items()}
    return {**initial_levels(Path(folder) / "blocks" / f"injection{OUTPUT}" / "injection.log"),
            **detector_levels(setting, where), **divider}


def locked_start(session, setting, centre, where, name, log=None):
    """Pre-run and Vctrl trim of a session of the whole top (locked_deck), started from its node
    levels without an operating point, and the first reference edge, which puts the ring at the
    centred point. Returns that edge and the time that the session has reached.

    The ring is kicked out of balance and the filter held at Vctrl through the pre-run, and the held
    Vctrl is trimmed by TRIM_STEPS secant steps until the ring free-runs at OUTPUT in this deck.
    """
    target, tick = OUTPUT * 1e6, blocks.step(OUTPUT)
    session.command("stop when time > 1e-12", f"tran {tick:.4e} {blocks.LIMIT:.4e} 0 {tick:.4e} uic")
    session.command(*blocks.release(ring_levels()), "delete all", f"stop when time > {blocks.PRE_RUN:.4e}", "resume")

    # secant steps on the held Vctrl, the first with the fitted gain
    now, window, points, vctrl = blocks.PRE_RUN, blocks.TRIM_MEASURE, [], setting["vctrl"]
    for _ in range(TRIM_STEPS):
        session.command("wrdata free.txt v(xilcm.ring_p) v(xilcm.ring_n)")
        points.append((vctrl, blocks.ring_frequency(blocks.ring_crossings(where / "free.txt"), now - window)))
        vctrl = blocks.trim_step(points, target, setting["kv"])
        if abs(vctrl - setting["vctrl"]) > blocks.TRIM_MOST:
            raise MeasureError(f"the ring free-runs at {points[-1][1] / 1e6:.2f} MHz with Vctrl {points[-1][0]:.4f} V, "
                               f"{vctrl - setting['vctrl']:+.3f} V from {OUTPUT} MHz")
        window = blocks.TRIM_MEASURE_AGAIN
        now += blocks.TUNE_SETTLE + (window if len(points) < TRIM_STEPS else 0)
        session.command(*[f"alter vhold_{blocks.hold_name(node)} dc = {vctrl:.6f}" for node in FILTER],
                        "delete all", f"stop when time > {now:.4e}", "resume")
    if log is not None:
        log(f"{name}: free-running at " + ", ".join(f"{f / 1e6:.3f} MHz with Vctrl {v:.4f} V" for v, f in points)
            + f"; held at {vctrl:.4f} V")
    session.command("wrdata free.txt v(xilcm.ring_p) v(xilcm.ring_n)")
    first = loopmeas.first_edge(blocks.ring_crossings(where / "free.txt"), now, centre["pulse_delay"] + blocks.EDGE / 2,
                                centre["centred"], 0.0, now + 1e-9)
    return first, now


def ring_levels():
    return blocks.kick_levels(blocks.RATIOS[OUTPUT]["n"] % 2, "xilcm.")


def locked_deck(setting, title, levels):
    """The whole top with its reference, divider restart and detector enable left to be set, the
    ring kicked and the filter held at the setting's Vctrl, every other node starting at levels."""
    body = blocks.supply_source() + blocks.top() + blocks.tile_load()
    body += blocks.controls(OUTPUT, band=setting["band"], strength=blocks.STRENGTH, pd_en=None, div_sync=None)
    body += ["vpd_en pd_en 0 pwl(0 0 1 0)", "vdiv_sync div_sync 0 pwl(0 0 1 0)", "vref ref_source 0 pwl(0 0 1 0)",
             f"rref ref_source ref_in {blocks.SOURCE_OHMS}"]
    held = {node: f"{setting['vctrl']:.6f}" for node in FILTER}
    body += ["* ring kick and filter state", *blocks.holds({**ring_levels(), **held}), f".save {PROBES} {DETECTOR_PROBES}",
             ".option klu"]
    start = {**levels, **{node: float(level) for node, level in held.items()}}
    body += [f".ic v({node})={level:.6g}" for node, level in sorted(start.items())]
    return blocks.deck(title, body)


def close_loop(first, now):
    """Commands that restart the divider on the first rising-edge pulse after first and enable the
    detector ENABLE after first; the filter stays held until release(FILTER)."""
    supply, rise = blocks.vdd(), now + 0.5e-9
    return [f"alter @vdiv_sync[pwl] = [ 0 0 {rise:.12g} 0 {rise + blocks.EDGE:.12g} {supply} "
            f"{first + SYNC:.12g} {supply} {first + SYNC + blocks.EDGE:.12g} 0 1 0 ]",
            f"alter @vpd_en[pwl] = [ 0 0 {first + ENABLE:.12g} 0 {first + ENABLE + blocks.EDGE:.12g} {supply} 1 {supply} ]"]


def release_loop(session, first, where):
    """Runs the held loop to HOLD after first and releases the filter at the next mean of the ripple;
    returns the release time."""
    session.command("delete all", f"stop when time > {first + HOLD:.6e}", "resume", f"wrdata edges.txt {DETECTOR_PROBES}")
    time, signals = edges.load(where / "edges.txt", ["div", "div_b", "ref", "ref_b"])
    # div_out's first edge after its restart came 2.2 ns after the first reference edge (tt)
    keep = time > first + RESTARTED
    release = release_time(time[keep], {key: value[keep] for key, value in signals.items()}, first + HOLD,
                           0.5 / blocks.REFERENCE)
    session.command("delete all", f"stop when time > {release:.6e}", "resume", *blocks.release(FILTER))
    return release


def stepped_loop(setting, centre, levels, where, name, shift, log=None):
    """The whole top on transistors started in lock at OUTPUT, with the reference's edges moved by
    shift from the rising edge STEP_EDGE after the first one. The filter is released at the first
    mean of the ripple HOLD after the first edge, once the divider has restarted and the detector is
    on. Returns the first edge, the release and the first moved edge."""
    where = Path(where)
    title = f"closed loop at {OUTPUT} MHz started in lock, transistors"
    with ngspice.Session(locked_deck(setting, title, levels), where, name) as session:
        first, now = locked_start(session, setting, centre, where, name, log)
        step_edge = first + STEP_EDGE
        stop = step_edge + (COMPARED - 1) * 0.5 / blocks.REFERENCE + centre["pulse_delay"] + 3 / (OUTPUT * 1e6)
        source = blocks.reference_pwl(first, stop + 1e-9, f"{blocks.vdd()}", blocks.REFERENCE,
                                      step_edge - 0.25 / blocks.REFERENCE, shift)
        session.command(f"alter @vref[pwl] = [ {source[4:-1]} ]", *close_loop(first, now))
        release = release_loop(session, first, where)
        session.command("delete all", f"stop when time > {stop:.6e}", "resume")
        session.command(f"wrdata {name}.txt {PROBES}", "rusage all")
    if log is not None:
        log(f"{name}: first edge at {first * 1e9:.3f} ns, filter released at {release * 1e9:.3f} ns, "
            f"step from the edge at {step_edge * 1e9:.3f} ns")
    return first, release, step_edge


def compare(binary, parameters, settings, figures, folder, log):
    """error_pct and the fitted recovery per pulse of the model and of the transistors.

    The transistor loop runs twice, with and without the step, and the model once.
    """
    folder = Path(folder)
    done = subprocess.run([str(binary), f"+params={parameters}", "+mode=step"], capture_output=True, text=True, cwd=folder)
    (folder / "model_step.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model's step run failed with exit code {done.returncode}; see model_step.log")
    offsets, first = readout.parse(done.stdout + done.stderr, "step")["step"]
    model = readout.step_errors(offsets, first, COMPARED, BASELINE)

    setting = settings["ratios"][OUTPUT]
    centre = dict(centred=figures[f"centred_{OUTPUT}_ps"] * 1e-12, pulse_delay=figures[f"pulse_delay_{OUTPUT}_ps"] * 1e-12)
    where = folder / "transistors"
    levels = start_levels(folder, setting, where)
    log(f"agreement: transistor loop at {OUTPUT} MHz started in lock from node levels, band {setting['band']}, "
        f"Vctrl {setting['vctrl']:.4f} V, a {STEP * 1e12:.0f} ps step from the edge {STEP_EDGE * 1e9:.0f} ns after the "
        "first, and the same run without it")
    runs = {name: stepped_loop(setting, centre, levels, where, name, shift, log) for name, shift in (("step", STEP), ("plain", 0.0))}
    if runs["step"] != runs["plain"]:
        raise MeasureError("the runs with and without the step started or were released at different times")
    period = 1 / (OUTPUT * 1e6)
    transistors, before = transistor_errors(where / "step.txt", where / "plain.txt", period, runs["step"][2],
                                            centre["pulse_delay"], blocks.vdd())
    log("agreement: errors after the step, model " + ", ".join(f"{value * 1e12:.1f}" for value in model)
        + " ps; transistors " + ", ".join(f"{value * 1e12:.1f}" for value in transistors) + " ps; the runs differ by "
        f"{np.abs(before).max() * 1e12:.3f} ps at most before the step")
    return readout.agreement_pct(model, transistors, COMPARED)


def frequency_edges(first, step_index, stop, size):
    """Reference edges from first at 100 MHz up to edge step_index, then at 100 MHz times 1 + size."""
    half = 0.5 / blocks.REFERENCE
    before = first + half * np.arange(step_index + 1)
    count = int(np.ceil((stop - before[-1]) * 2 * blocks.REFERENCE * (1 + size))) + 1
    return np.concatenate([before, before[-1] + half / (1 + size) * np.arange(1, count + 1)])


def edges_pwl(times, supply, start, stop):
    """The reference's edges between start and stop as a PWL, each from the level that its index
    in times gives. ngspice takes a PWL of a few hundred points on one alter line, so a long run
    gives its reference a window at a time."""
    points = ["0 0"]
    for index in np.flatnonzero((times >= start) & (times <= stop)):
        low, high = ("0", f"{supply}") if index % 2 == 0 else (f"{supply}", "0")
        points += [f"{times[index]:.12g} {low}", f"{times[index] + blocks.EDGE:.12g} {high}"]
    return " ".join(points)


def frequency_loop(setting, centre, levels, where, log, size=FREQUENCY_STEP, limit=FREQUENCY_LIMIT):
    """The whole top on transistors started in lock at OUTPUT, run until the loop bench's settling
    test holds, then with the reference's frequency moved by size until the test holds again or
    limit after the step. The test is read every SEGMENT. Returns the step's time; the probes are
    in frequency.txt."""
    where, supply = Path(where), blocks.vdd()
    period, margin = 1 / (OUTPUT * 1e6), 1 / blocks.REFERENCE
    title = f"closed loop at {OUTPUT} MHz started in lock, frequency step, transistors"
    with ngspice.Session(locked_deck(setting, title, levels), where, "frequency") as session:
        first, now = locked_start(session, setting, centre, where, "frequency", log)
        release = first + HOLD
        times = first + 0.5 / blocks.REFERENCE * np.arange(int(blocks.LIMIT * 2 * blocks.REFERENCE))
        session.command(f"alter @vref[pwl] = [ {edges_pwl(times, supply, 0.0, release + SEGMENT + margin)} ]",
                        *close_loop(first, now), "delete all", f"stop when time > {release:.6e}", "resume")
        session.command(*blocks.release(FILTER))
        step_time, settled_at, now = None, None, release
        while True:
            session.command(f"alter @vref[pwl] = [ {edges_pwl(times, supply, now - margin, now + SEGMENT + margin)} ]")
            now += SEGMENT
            session.command("delete all", f"stop when time > {now:.6e}", "resume", f"wrdata frequency.txt {PROBES}")
            centres, offsets = read_offsets(where / "frequency.txt", period, supply)
            since = release if step_time is None else step_time
            ready, _ = loopmeas.settled(centres, offsets, centre["centred"], period, since, loop.SPAN, loop.TOLERANCE, loop.LEAST)
            slipped = loopmeas.slips(centres, offsets, period, release)
            recent = edges.wrap(offsets[centres > now - SEGMENT] - centre["centred"], period)
            log(f"frequency step at {now * 1e9:.0f} ns: offset {recent.mean() * 1e12:+.2f} ps from the centred point, "
                f"{slipped} slips, {'settled' if ready else 'settling'}" + ("" if step_time is None else " after the step"))
            if slipped:
                raise MeasureError(f"the transistor loop slipped {slipped} times; see {where / 'frequency.txt'}")
            if step_time is None and ready:
                # the rate changes after the next falling edge, so that the first moved edge is a rising one
                index = int(np.searchsorted(times, now + margin))
                index += index % 2 == 0
                step_time = times[index]
                times = frequency_edges(first, index, blocks.LIMIT, size)
                log(f"frequency step: {100 * size:.2f} % on the reference from {step_time * 1e9:.1f} ns")
            elif step_time is not None and (ready or now > step_time + limit):
                settled_at = now if ready else None
                break
            elif step_time is None and now > release + limit:
                raise MeasureError(f"the transistor loop did not settle within {limit * 1e6:.1f} us of its start")
        session.command("rusage all")
    if settled_at is None:
        log(f"frequency step: the loop had not settled {limit * 1e6:.1f} us after the step")
    return step_time


def compare_frequency(binary, parameters, settings, figures, folder, log):
    """The frequency step in the model and on the transistors: error_pct and each side's figures.

    Each side's errors are its offsets after the step less their mean over the last SPAN before it,
    where both have settled."""
    folder = Path(folder)
    period, pulse = 1 / (OUTPUT * 1e6), 0.5 / blocks.REFERENCE
    done = subprocess.run([str(binary), f"+params={parameters}", "+mode=frequency", f"+size={FREQUENCY_STEP}"],
                          capture_output=True, text=True, cwd=folder)
    (folder / "model_frequency.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"the model's frequency step failed with exit code {done.returncode}; see model_frequency.log")
    offsets, first = readout.parse(done.stdout + done.stderr, "frequency")["frequency"]
    model = readout.step_errors(offsets, first, offsets.size - first, first)

    setting = settings["ratios"][OUTPUT]
    centre = dict(centred=figures[f"centred_{OUTPUT}_ps"] * 1e-12, pulse_delay=figures[f"pulse_delay_{OUTPUT}_ps"] * 1e-12)
    log(f"frequency step: transistor loop at {OUTPUT} MHz started in lock, band {setting['band']}, Vctrl "
        f"{setting['vctrl']:.4f} V; a {100 * FREQUENCY_STEP:.1f} % step once the loop bench's settling test holds")
    where = folder / "transistors"
    levels = start_levels(folder, setting, where)
    step_time = frequency_loop(setting, centre, levels, where, log)
    centres, offsets = read_offsets(where / "frequency.txt", period, blocks.vdd())
    # pulses from a quarter period before the first moved edge's pulse on count as after the step
    after = centres > step_time + centre["pulse_delay"] + pulse - 0.25 / blocks.REFERENCE
    settled = (centres > step_time - loop.SPAN) & ~after
    transistors = edges.wrap(offsets[after] - offsets[settled].mean(), period)
    pulses = min(model.size, transistors.size)
    # each side's settled error after the step, over the last span that the settling test read
    tail = int(round(loop.SPAN / pulse))
    finals = (float(model[pulses - tail:pulses].mean()), float(transistors[-tail:].mean()))
    error, sides = readout.frequency_agreement(model[:pulses], transistors[:pulses], FREQUENCY_PULSES, pulse, finals)
    log("frequency step: errors at the first pulses, model " + ", ".join(f"{value * 1e12:.1f}" for value in model[:FREQUENCY_PULSES])
        + " ps; transistors " + ", ".join(f"{value * 1e12:.1f}" for value in transistors[:FREQUENCY_PULSES]) + " ps")
    for name, values in sides.items():
        log(f"frequency step, {name}: peak {values['peak'] * 1e12:.1f} ps, recovery time constant {values['decay'] * 1e9:.1f} ns "
            f"towards {values['final'] * 1e12:+.1f} ps")
    return error, sides
