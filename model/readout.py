"""Figures from the model bench's printout, and the comparison of a phase step with the transistors."""

import math
import re

import numpy as np

from edges import MeasureError

OUTPUTS = (600, 800, 1000, 1200)
CHANGES = 12

PATTERNS = {
    "band": re.compile(r"^BAND ratio (\d) fast (\d+) (\S+) slow (\d+) (\S+)$"),
    "bandwidth": re.compile(r"^BANDWIDTH (\d+) bandwidth_mhz (\S+) phase_margin_deg (\S+)$"),
    "supply": re.compile(r"^SUPPLY (\d+) step_mv (\S+) locked ([01]) peak_ps (\S+)$"),
    "settle": re.compile(r"^SETTLE (\d+) (\d+) drift (\S+) band (\d+) error_ps (\S+) final_ps (\S+) slip ([01]) vctrl (\S+) start_ps (\S+)$"),
    "step": re.compile(r"^STEP pulse (-?\d+) offset_ps (\S+) edge (rise|fall)$"),
    "gain": re.compile(r"^GAIN (\d+) period_ns (\d+) magnitude (\S+) phase_deg (\S+)$"),
    "drift": re.compile(r"^DRIFT (\S+) locked ([01]) vctrl (\S+)$"),
}


def number(text, unlocked=False):
    """A printed value; nan is accepted only where the model reports a loop that did not lock."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"the model printed {text}") from None
    if not np.isfinite(value) and not (unlocked and text == "nan"):
        raise MeasureError(f"the model printed {text}")
    return value


def parse(text, mode="bench"):
    """The model's results by kind. Every line is either a result, the simulator's own report or a
    line that the model is known to print; anything else fails, and so does a run without DONE."""
    found = {kind: [] for kind in PATTERNS}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("- ", "# ", "ilcm_model: Vctrl")):
            continue
        if line == "DONE":
            done = True
            continue
        for kind, pattern in PATTERNS.items():
            match = pattern.match(line)
            if match:
                # a drift case owns the ratio changes printed after it
                found[kind].append(match.groups() + ((len(found["settle"]),) if kind == "drift" else ()))
                break
        else:
            raise MeasureError(f"unexpected line from the model: {line}")
    if not done:
        raise MeasureError("the model run did not finish")
    results = {}
    if mode == "bench":
        results["bandwidth"] = {int(output): (number(bandwidth, True), number(margin, True))
                                for output, bandwidth, margin in found["bandwidth"]}
        results["supply"] = [(int(output), number(step), int(locked), number(peak))
                             for output, step, locked, peak in found["supply"]]
        settle = [(int(start), int(end), number(drift), int(band), number(error), number(final), int(slip))
                  for start, end, drift, band, error, final, slip, _, _ in found["settle"]]
        cases = [(number(value), int(locked), number(voltage), index) for value, locked, voltage, index in found["drift"]]
        ends = [index for *_, index in cases] + [len(settle)]
        results["settle"] = settle[:ends[0]]
        results["drift"] = [(value, locked, voltage, settle[index:end])
                            for (value, locked, voltage, index), end in zip(cases, ends[1:])]
        if any(len(changes) != 2 for *_, changes in results["drift"]):
            raise MeasureError("a drift case without its two ratio changes")
        if sorted(results["bandwidth"]) != list(OUTPUTS):
            raise MeasureError(f"loop figures for {sorted(results['bandwidth'])} MHz, expected {OUTPUTS}")
        pairs = {(start, end) for start, end, drift, *_ in results["settle"] if drift == 0}
        if len(pairs) != CHANGES:
            raise MeasureError(f"{len(pairs)} distinct ratio changes without drift, expected {CHANGES}")
        if not results["supply"]:
            raise MeasureError("no supply step")
    elif mode in ("step", "frequency"):
        pulses = [(int(index), number(value), edge) for index, value, edge in found["step"]]
        indices = [index for index, _, _ in pulses]
        if not pulses or indices != list(range(indices[0], indices[0] + len(indices))) or indices[0] >= 0:
            raise MeasureError("the step's pulses are not numbered in order from before the step")
        if any(edge != ("rise" if index % 2 == 0 else "fall") for index, _, edge in pulses):
            raise MeasureError("the first pulse after the step is not a rising-edge pulse, or the edges do not alternate")
        results[mode] = np.array([value for _, value, _ in pulses]) * 1e-12, -indices[0]
    else:
        raise MeasureError(f"no mode {mode}")
    return results


def settle_errors(settle):
    """The error of every ratio change; a change whose divider slipped after its 2 us did not settle,
    and its error is nan, a failed figure."""
    return [float("nan") if slip else error for *_, error, _, slip in settle]


def supply_locked(supply):
    """1 when every supply step held lock, else 0."""
    return int(all(locked for _, _, locked, _ in supply))


def step_errors(offsets, first, pulses, before=4):
    """Errors of the injection point at the first pulses after a reference step: each offset less
    the mean of the last pulses before the step. first is the index of the first pulse after it."""
    offsets = np.asarray(offsets, float)
    if first < before or offsets.size < first + pulses:
        raise MeasureError(f"{offsets.size} offsets with the step at {first}: too few for {pulses} pulses")
    return offsets[first:first + pulses] - offsets[first - before:first].mean()


def recovery(errors):
    """Fitted fraction of the error left from one pulse to the next (least squares through the origin)."""
    errors = np.asarray(errors, float)
    if errors.size < 3 or np.any(~np.isfinite(errors)):
        raise MeasureError("a recovery needs three or more finite errors")
    before, after = errors[:-1], errors[1:]
    if not np.any(before != 0):
        raise MeasureError("no error to recover from")
    return float(np.dot(before, after) / np.dot(before, before))


def agreement_pct(model, transistors, compared):
    """Largest relative difference between the model and the transistors: of the error at each of the
    first compared pulses, relative to the transistors' error there, and of the fitted recovery per
    pulse. Both inputs are the errors after the step, pulse by pulse."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.size < compared or transistors.size < compared or compared < 3:
        raise MeasureError(f"{model.size} and {transistors.size} errors, {compared} to compare")
    if np.any(transistors[:compared] == 0):
        raise MeasureError("a transistor error of zero cannot be compared")
    pulses = np.abs(model[:compared] - transistors[:compared]) / np.abs(transistors[:compared])
    ratio_model, ratio_transistors = recovery(model[:compared]), recovery(transistors[:compared])
    per_pulse = abs(ratio_model - ratio_transistors) / abs(ratio_transistors)
    return float(100 * max(pulses.max(), per_pulse)), ratio_model, ratio_transistors



def crossover(parameters, output, setting):
    """Unity-gain frequency of the tracking loop by its first-order formula, K_pd f_ref dt/dV / C,
    with K_pd = 2 I_pd / pi, dt/dV = |K_v| / (2 pi f Delta f_L) and C = C1 + C3, as a cross-check of
    the model's own. setting holds kv (Hz/V) and lock_range (one-sided, Hz) at that output."""
    current = parameters[f"detector_current{OUTPUTS.index(output)}"]
    per_volt = abs(setting["kv"]) / (2 * math.pi * output * 1e6 * setting["lock_range"])
    return 2 * current / math.pi * parameters["reference_hz"] * per_volt / (parameters["c1"] + parameters["c3"])


def decay(errors, period, final=0.0, floor=0.25):
    """Time constant of the error's fall from its peak towards its final value, from a straight line
    through the logarithm of the distances from the final value from the peak on that stay above
    floor of the peak's, up to the first that does not."""
    errors = np.asarray(errors, float) - final
    if errors.size < 3 or np.any(~np.isfinite(errors)):
        raise MeasureError("a decay needs three or more finite errors")
    peak = int(np.argmax(np.abs(errors)))
    tail = np.abs(errors[peak:])
    below = np.flatnonzero(tail < floor * tail[0])
    tail = tail[:below[0]] if below.size else tail
    if tail.size < 3 or below.size == 0:
        raise MeasureError("the error does not fall from its peak to a quarter of it")
    slope = np.polyfit(np.arange(tail.size) * period, np.log(tail), 1)[0]
    if slope >= 0:
        raise MeasureError("the error does not fall from its peak")
    return float(-1 / slope)


def frequency_agreement(model, transistors, pulses, period, finals=(0.0, 0.0)):
    """Largest relative difference between the model and the transistors after a frequency step: of
    the error at each of the first pulses, of the peak error, and of the time constant of the
    loop's recovery from the peak towards its final value (decay), each relative to the
    transistors'. Both inputs are the errors at every pulse after the step, period apart, and
    finals holds each side's settled error. Returns it with the figures of each side."""
    model, transistors = np.asarray(model, float), np.asarray(transistors, float)
    if model.size < pulses or transistors.size < pulses:
        raise MeasureError(f"{model.size} and {transistors.size} errors, {pulses} to compare")
    if np.any(transistors[:pulses] == 0):
        raise MeasureError("a transistor error of zero cannot be compared")
    sides = {}
    for name, errors, final in (("model", model, finals[0]), ("transistors", transistors, finals[1])):
        sides[name] = dict(peak=float(errors[np.argmax(np.abs(errors))]), decay=decay(errors, period, final),
                           final=float(final))
    differences = list(np.abs(model[:pulses] - transistors[:pulses]) / np.abs(transistors[:pulses]))
    differences += [abs(sides["model"][key] - sides["transistors"][key]) / abs(sides["transistors"][key])
                    for key in ("peak", "decay")]
    return float(100 * max(differences)), sides

