#!/usr/bin/env python3
"""Detector bench: null of the detector against the centred injection point, at Vctrl 0.4, 0.9 and 1.4 V.

The detector is driven as in the analog top. ref_pd and ref_pd_b come from pulsegen's replica
path, and div and div_b from the divider itself, clocked by outbuf from a sine stand-in for ring
stage C at 1.2 GHz. The whole divider is kept, rather than its output stage or standard cells,
because the skew and duty of its output pair belong in the mismatch row and the lean divider costs
little more than a copy of its output flops.

The null is the stand-in's offset from the pulse centre at which the detector's average current
is zero. Each run measures the current at one offset and steps to the null with the slope of an
XOR (4 I_pd per reference period). A run with the detector off gives the input skew of the
clock path and so a first estimate, and each later run starts at the null of the run before, so
the filter and the mirror's equaliser start at their working points and the settling left at the
end of a run is a small fraction of a small distance.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges
import ngspice
import null
from edges import MeasureError

REFERENCE = 10e-9
RING = 1 / 1.2e9
RING_COMMON_MODE = 1.25
RING_AMPLITUDE = 0.3
STEP = RING / 50
VCTRL = (0.9, 1.4, 0.4)
CODES = (0, 1, 2, 3)

# run timing: the clock path is periodic after SETTLE, and the detector is enabled an eighth of
# a period after ref_pd rises, the phase that left the least settling at every corner; the window
# is the last PERIODS reference periods of a run of RUN after the enable. At 0.4 V, and at 1.4 V
# on a low supply, one pair of the equaliser carries the loop alone and it settles with a time
# constant of 30 to 60 ns against under 10 ns at 0.9 V, so those runs are longer.
SETTLE = 15e-9
RUN = {0.9: 70e-9, 1.4: 110e-9, 0.4: 110e-9}
PERIODS = 1
SKEW_STOP = SETTLE + 1.5 * REFERENCE
PULSE_STOP = SETTLE + 2.5 * REFERENCE

# a run whose null lies further than this from its start is repeated once from that null,
# because the settling left at its end grows with the distance
RESTART = 10e-12

SOURCES = """
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref ref_src ref_in 50
"""

# loads as in the analog top
LOADS = """
* pulse wire to both injectors and their steering gates, estimate
cpulse pulse 0 27f
cpulse_b pulse_b 0 27f
cpulse_rise pulse_rise 0 12f
cref_clk ref_clk 0 5f
cref_pd ref_pd 0 10f
cref_pd_b ref_pd_b 0 10f
"""


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


def label(vctrl):
    return f"{int(round(vctrl * 10)):02d}"


def static_deck():
    """Detector and bias with the inputs held still, for I_pd at each code and Vctrl."""
    lines = ["vdd vdd 0 {vdd}",
             "xbias vdd 0 vdd nbias_ring nbias_inj nbias_pd vmid bias",
             "vref_pd ref_pd 0 0", "vref_pd_b ref_pd_b 0 {vdd}",
             "vdiv div 0 0", "vdiv_b div_b 0 {vdd}",
             "ven pd_en 0 {vdd}", "vcode1 code1 0 0", "vcode0 code0 0 0",
             "xdet vdd 0 ref_pd ref_pd_b div div_b pd_en code1 code0 nbias_pd ipd detector",
             "vsense ipd out 0", "vout out 0 0.9", ".control"]
    high = supply()
    for vctrl in VCTRL:
        for code in CODES if vctrl == 0.9 else (3,):
            for state, level in (("equal", 0.0), ("unequal", high)):
                name = f"i_{state}_{code}_{label(vctrl)}"
                lines += [f"alter vout dc = {vctrl}", f"alter vcode1 dc = {high if code & 2 else 0}",
                          f"alter vcode0 dc = {high if code & 1 else 0}", f"alter vdiv dc = {level}",
                          f"alter vdiv_b dc = {high - level}", "op", f"let {name} = i(vsense)",
                          f"echo \"{name} = $&{name}\""]
    lines += [".endc"]
    return "\n".join(lines)


def pulse_deck():
    """Pulsegen alone with its loads, for the time of the pulse centres."""
    return SOURCES + LOADS + f"""
vdd vdd 0 {{vdd}}
xpg vdd 0 ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b pulsegen
.control
tran {STEP:.4g} {PULSE_STOP:.4g} 0 {STEP:.4g}
wrdata pulse.txt v(pulse) v(ref_pd)
.endc
"""


def path_deck(vctrl, crossing, enable, name, stop):
    """Every block of the detector path, the stand-in ring crossing zero rising at crossing + k RING.

    With enable None the detector stays off.
    """
    phase = (-360.0 * crossing / RING) % 360.0
    if enable is None:
        enable_source = "ven pd_en 0 0"
    else:
        enable_source = f"ven pd_en 0 pwl(0 0 {enable:.5g} 0 {enable + 100e-12:.5g} {{vdd}})"
    return SOURCES + LOADS + f"""
vdd vdd 0 {{vdd}}
vdd_det vdd_det 0 {{vdd}}
xbias vdd 0 vdd nbias_ring nbias_inj nbias_pd vmid bias
xpg vdd 0 ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b pulsegen
cnbias_pd nbias_pd 0 20f

* ring stand-in at the ring's common mode and swing, through its output resistance
vringp ringp 0 sin({RING_COMMON_MODE} {RING_AMPLITUDE} {1 / RING:.10g} 0 0 {phase:.6f})
vringn ringn 0 sin({RING_COMMON_MODE} {-RING_AMPLITUDE} {1 / RING:.10g} 0 0 {phase:.6f})
rringp ringp outp 3k
rringn ringn outn 3k
xob vdd 0 outp outn vdd clk_ring clk_ring_b clk_out outbuf
xtile clk_out 0 0 vdd vdd tile sky130_fd_sc_hd__clkbuf_16
cclk_out clk_out 0 20f
ctile tile 0 20f
cclk_ring clk_ring 0 8f
cclk_ring_b clk_ring_b 0 8f

* divide by 12, restarted on every rising-edge pulse
xdiv vdd 0 clk_ring clk_ring_b pulse_rise vdd vdd vdd div div_b slip divider
cdiv div 0 8f
cdiv_b div_b 0 8f
cslip slip 0 5f

* detector on its own supply, and the filter held at vctrl
{enable_source}
xdet vdd_det 0 ref_pd ref_pd_b div div_b pd_en vdd vdd nbias_pd ipd_det detector
vsense ipd_det ipd 0
cipd ipd 0 5f
xfilter ipd vctrl vmid 0 0 filter
vctrl vctrl 0 {vctrl}

.control
tran {STEP:.4g} {stop:.7g} 0 {STEP:.4g}
let ring = v(outp) - v(outn)
let reference = v(ref_pd) - v(ref_pd_b)
let divided = v(div) - v(div_b)
let isense = i(vsense)
let idet = -i(vdd_det)
wrdata {name}.txt isense v(pulse) ring idet reference divided
.endc
"""


def pulse_timing(where):
    """Phase of the pulse centres, the pulse width and the enable time, from the pulsegen run."""
    ngspice.run(ngspice.deck("pulsegen for the detector bench", pulse_deck()), where, "pulse")
    time, signals = edges.load(Path(where) / "pulse.txt", ["pulse", "ref_pd"])
    centres, widths = edges.pulse_centres(time, signals["pulse"], supply() / 2)
    settled = centres > SETTLE
    if settled.sum() < 3:
        raise MeasureError(f"{settled.sum()} pulses after {SETTLE * 1e9:.0f} ns; see {where}")
    rises = edges.crossings(time, signals["ref_pd"], supply() / 2, "rise")
    rises = rises[rises > SETTLE]
    if rises.size == 0:
        raise MeasureError(f"ref_pd does not rise after {SETTLE * 1e9:.0f} ns; see {where}")
    first = centres[settled][0] % (REFERENCE / 2)
    phases = first + edges.wrap(centres[settled] - first, REFERENCE / 2)
    return float(phases.mean()), float(widths[settled].mean()), float(rises[0] + REFERENCE / 8)


def static_currents(where):
    log = ngspice.run(ngspice.deck("detector held still", static_deck()), where, "static")
    values = ngspice.measures(log)
    currents = {}
    for vctrl in VCTRL:
        for code in CODES if vctrl == 0.9 else (3,):
            key = f"{code}_{label(vctrl)}"
            try:
                currents[key] = (values[f"i_equal_{key}"], values[f"i_unequal_{key}"])
            except KeyError as missing:
                raise MeasureError(f"static run gave no {missing}; see {where}") from None
    return currents


def path_run(where, name, vctrl, crossing, enable, stop):
    """One run of the detector path; the window is the last PERIODS reference periods."""
    deck = ngspice.deck(f"detector bench at vctrl {vctrl} V", path_deck(vctrl, crossing, enable, name, stop),
                        [ngspice.standard_cells()])
    ngspice.run(deck, where, name)
    time, signals = edges.load(Path(where) / f"{name}.txt",
                               ["current", "pulse", "ring", "supply", "reference", "divided"])
    if time[-1] < stop - 1e-12:
        raise MeasureError(f"{name} ended at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    stop = min(stop, time[-1])
    start = stop - PERIODS * REFERENCE
    centres, _ = edges.pulse_centres(time, signals["pulse"], supply() / 2)
    offset = null.crossing_offset(time, signals["pulse"], supply() / 2, signals["ring"], RING, start, stop)
    return {
        "time": time, "signals": signals, "start": start, "stop": stop, "offset": offset,
        "skew": null.input_skew(time, signals["reference"], signals["divided"], 0.0, REFERENCE, start, stop),
        "replica": null.delay_after(time, signals["reference"], 0.0, centres, start, stop),
        "divided": null.delay_after(time, signals["divided"], 0.0, centres, start, stop) - offset - REFERENCE / 4,
    }


def null_run(where, name, vctrl, target, centre, enable, slope):
    """A run started at target; the null, the drift of its estimate over the last period and the path delays.

    centre is where the stand-in source must cross for the ring nodes to cross at the pulse centre.
    """
    run = path_run(where, name, vctrl, centre + target, enable, enable + RUN[vctrl])
    time, current = run["time"], run["signals"]["current"]
    average = null.period_average(time, current, REFERENCE, run["stop"], PERIODS)
    early = null.period_average(time, current, REFERENCE, run["stop"] - REFERENCE, 1)
    late = null.period_average(time, current, REFERENCE, run["stop"], 1)
    run["null"] = null.null_offset(run["offset"], average, slope)
    run["drift"] = (late - early) / slope
    run["own"] = run["skew"] + run["null"] - run["offset"]
    run["power"] = null.period_average(time, run["signals"]["supply"], REFERENCE, run["stop"], PERIODS) * supply()
    return run


def main():
    where = ngspice.folder("detector")
    centre, width, enable = pulse_timing(where)
    currents = static_currents(where)
    slopes = {key: null.xor_slope(equal, unequal, REFERENCE) for key, (equal, unequal) in currents.items()}

    # first estimate: the stand-in at the design point, detector off; the null lies where the
    # inputs are in quadrature. The ring nodes lag the stand-in's sources through the ring's output
    # resistance and outbuf's input, so the sources are placed early by the lag this run shows.
    skew_run = path_run(where, "skew", 0.9, centre, None, SKEW_STOP)
    target = skew_run["offset"] - skew_run["skew"]
    centre -= skew_run["offset"]

    limit = 0.9 * RING / 4
    runs, restarts = {}, 0
    for vctrl in VCTRL:
        key = label(vctrl)
        target = max(-limit, min(limit, target))
        run = null_run(where, f"null_{key}", vctrl, target, centre, enable, slopes[f"3_{key}"])
        if abs(run["null"] - run["offset"]) > RESTART:
            restarts += 1
            target = max(-limit, min(limit, run["null"]))
            run = null_run(where, f"null_{key}_again", vctrl, target, centre, enable, slopes[f"3_{key}"])
        runs[key] = run
        target = run["null"]

    nulls = {key: run["null"] for key, run in runs.items()}
    _, phase_error = null.worst(nulls)
    _, own = null.worst({key: run["own"] for key, run in runs.items()})
    _, drift = null.worst({key: run["drift"] for key, run in runs.items()})
    middle = runs["09"]
    print(f"phase_error_ps = {abs(phase_error) * 1e12:.2f}")
    for key in sorted(nulls):
        print(f"null_{key}_ps = {nulls[key] * 1e12:.2f}")
    print(f"null_spread_ps = {(max(nulls.values()) - min(nulls.values())) * 1e12:.2f}")
    print(f"null_drift_ps = {abs(drift) * 1e12:.2f}")
    print(f"restarts = {restarts}")
    print(f"detector_own_null_ps = {own * 1e12:.2f}")
    print(f"replica_delay_ps = {middle['replica'] * 1e12:.2f}")
    print(f"divided_delay_ps = {middle['divided'] * 1e12:.2f}")
    print(f"path_skew_ps = {(middle['divided'] - middle['replica']) * 1e12:.2f}")
    print(f"start_estimate_ps = {(skew_run['offset'] - skew_run['skew']) * 1e12:.2f}")
    for code in CODES:
        equal, unequal = currents[f"{code}_09"]
        print(f"ipd_code{code}_ua = {(equal - unequal) / 2 * 1e6:.3f}")
    print(f"pulse_width_ps = {width * 1e12:.1f}")
    print(f"detector_power_uw = {middle['power'] * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
