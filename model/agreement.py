"""The model against the transistor loop on a 100 ps reference phase step at 600 MHz."""

import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks
import edges
import fit
import loopmeas
import readout
from edges import MeasureError

OUTPUT = 600
STEP = 100e-12
# the detector is enabled soon after the divider's restart, so that the kick of its enable has
# passed by the step
ENABLE = 0.25 / blocks.REFERENCE
BEFORE = 2 / blocks.REFERENCE
AFTER = 2 / blocks.REFERENCE
COMPARED = 4
BASELINE = 2
# pulses of the two runs before the step may differ by this much at most
SAME = 1e-12
PROBES = "v(xilcm.ring_p) v(xilcm.ring_n) v(xilcm.pulse)"


def read_offsets(path, period, supply):
    """Pulse centres and the ring's offset once each pulse has acted in full."""
    time, signals = edges.load(path, ["p", "n", "pulse"])
    crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
    centres, _ = edges.pulse_centres(time, signals["pulse"], supply / 2)
    centres = centres[centres + period < crossings[-1]]
    return centres, fit.offsets_after(crossings, centres, period)


def transistor_errors(stepped, unstepped, period, step_time, supply):
    """Injection-point errors at each pulse after the step: the stepped run's offsets less those of
    the same pulses in a run without the step, so that any slow movement of the loop after its
    start cancels. The runs must agree before the step."""
    centres, offsets = read_offsets(stepped, period, supply)
    _, plain = read_offsets(unstepped, period, supply)
    first = int(np.searchsorted(centres, step_time))
    count = first + COMPARED
    if offsets.size < count or plain.size < count or first < BASELINE:
        raise MeasureError(f"{offsets.size} and {plain.size} pulses with the step at pulse {first}: too few")
    difference = edges.wrap(offsets[:count] - plain[:count], period)
    if np.any(np.abs(difference[:first]) > SAME):
        raise MeasureError(f"the runs differ by {np.abs(difference[:first]).max() * 1e12:.2f} ps before the step")
    return difference[first:], difference


def compare(binary, parameters, settings, figures, folder, log):
    """error_pct and the fitted recovery per pulse of the model and of the transistors.

    The transistor loop starts in lock in the band of the fit, with Vctrl trimmed so that the ring
    free-runs at 600 MHz in the whole top, and the ring at the centred point that the fit's
    injection run at 600 MHz found. It runs twice, with and without the step.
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
    log(f"agreement: transistor loop at {OUTPUT} MHz started in lock, band {setting['band']}, Vctrl {setting['vctrl']:.4f} V, "
        f"a {STEP * 1e12:.0f} ps step {BEFORE * 1e9:.0f} ns after the first edge, and the same run without it")
    where = folder / "transistors"
    runs = {}
    for name, shift in (("step", STEP), ("plain", 0.0)):
        runs[name] = blocks.start_in_lock(OUTPUT, setting["band"], setting["vctrl"], 0.0, centre, BEFORE + AFTER, where,
                                          PROBES, step_after=BEFORE, shift=shift, name=name, enable_after=ENABLE,
                                          trim=(OUTPUT * 1e6, setting["kv"]), log=log)
    if runs["step"] != runs["plain"]:
        raise MeasureError("the runs with and without the step started at different edges")
    period = 1 / (OUTPUT * 1e6)
    # pulses from a quarter period before the first moved edge's pulse on count as after the step
    split = runs["step"] + BEFORE + centre["pulse_delay"] - 0.25 / blocks.REFERENCE
    transistors, _ = transistor_errors(where / "step.txt", where / "plain.txt", period, split, blocks.vdd())
    log("agreement: errors after the step, model " + ", ".join(f"{value * 1e12:.1f}" for value in model)
        + " ps; transistors " + ", ".join(f"{value * 1e12:.1f}" for value in transistors) + " ps")
    return readout.agreement_pct(model, transistors, COMPARED)
