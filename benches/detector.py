#!/usr/bin/env python3
"""Detector bench: null of the detector against the centred injection point, at Vctrl 0.4, 0.9 and 1.4 V."""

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

# times in a main run; the detector is enabled in the middle of an unequal phase
# of its inputs, where the ripple on its mirror node is at its mean, to keep the
# enable transient small
SETTLE = 12e-9
STOP = 130e-9
LOCATE_STOP = 100e-9
PERIODS = 3
PRESTOP = 32e-9

SOURCES = """
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref ref_src ref_in 50
"""

LOADS = """
* injector inputs, ring wire and the logic's clock pin
cpulse pulse 0 12f
cpulse_b pulse_b 0 12f
cref_clk ref_clk 0 5f
"""


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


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
                name = f"i_{state}_{code}_{int(round(vctrl * 10)):02d}"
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
cref_pd ref_pd 0 3f
cref_pd_b ref_pd_b 0 3f
cpulse_rise pulse_rise 0 5f
.control
tran {STEP:.4g} {PRESTOP:.4g} 0 {STEP:.4g}
wrdata pulse.txt v(pulse) v(ref_pd)
.endc
"""


def main_deck(vctrl, crossing, enable, name, stop):
    """Every block of the detector path, the stand-in ring crossing zero rising at crossing + k RING."""
    phase = (-360.0 * crossing / RING) % 360.0
    return SOURCES + LOADS + f"""
vdd vdd 0 {{vdd}}
vdd_det vdd_det 0 {{vdd}}
xbias vdd 0 vdd nbias_ring nbias_inj nbias_pd vmid bias
xpg vdd 0 ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b pulsegen

* ring stand-in at the ring's common mode and swing, through its output resistance
vringp ringp 0 sin({RING_COMMON_MODE} {RING_AMPLITUDE} {1 / RING:.10g} 0 0 {phase:.6f})
vringn ringn 0 sin({RING_COMMON_MODE} {-RING_AMPLITUDE} {1 / RING:.10g} 0 0 {phase:.6f})
rringp ringp outp 3k
rringn ringn outn 3k
xob vdd 0 outp outn vdd clk_ring clk_ring_b clk_out outbuf
xtile clk_out 0 0 vdd vdd tile sky130_fd_sc_hd__clkbuf_16
cclk_out clk_out 0 20f
ctile tile 0 20f

* divide by 12, restarted on every rising-edge pulse
xdiv vdd 0 clk_ring clk_ring_b pulse_rise vdd vdd vdd div div_b slip divider
cslip slip 0 5f

* detector, enabled once the clock path runs, and the filter held at vctrl
ven pd_en 0 pwl(0 0 {enable:.5g} 0 {enable + 100e-12:.5g} {{vdd}})
xdet vdd_det 0 ref_pd ref_pd_b div div_b pd_en vdd vdd nbias_pd ipd_det detector
vsense ipd_det ipd 0
xfilter ipd vctrl vmid 0 0 filter
vctrl vctrl 0 {vctrl}

.control
tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}
let ring = v(outp) - v(outn)
let isense = i(vsense)
let idet = -i(vdd_det)
wrdata {name}.txt isense v(pulse) ring idet v(ref_pd) v(div)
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
    enable = rises[0] + REFERENCE / 8
    return float(centres[settled][0] % (REFERENCE / 2)), float(widths[settled].mean()), float(enable)


def static_currents(where):
    log = ngspice.run(ngspice.deck("detector held still", static_deck()), where, "static")
    values = ngspice.measures(log)
    currents = {}
    for vctrl in VCTRL:
        for code in CODES if vctrl == 0.9 else (3,):
            key = f"{code}_{int(round(vctrl * 10)):02d}"
            try:
                currents[key] = (values[f"i_equal_{key}"], values[f"i_unequal_{key}"])
            except KeyError as missing:
                raise MeasureError(f"static run gave no {missing}; see {where}") from None
    return currents


def main_run(where, name, vctrl, crossing, enable, stop):
    ngspice.run(ngspice.deck(f"detector bench at vctrl {vctrl} V", main_deck(vctrl, crossing, enable, name, stop),
                             [ngspice.standard_cells()]), where, name)
    time, signals = edges.load(Path(where) / f"{name}.txt", ["current", "pulse", "ring", "supply", "ref_pd", "div"])
    current = null.period_average(time, signals["current"], REFERENCE, stop, PERIODS)
    early = null.period_average(time, signals["current"], REFERENCE, stop - REFERENCE, 1)
    late = null.period_average(time, signals["current"], REFERENCE, stop, 1)
    offset = null.crossing_offset(time, signals["pulse"], supply() / 2, signals["ring"], RING,
                                  stop - PERIODS * REFERENCE, stop)
    power = null.period_average(time, signals["supply"], REFERENCE, stop, PERIODS) * supply()
    skew = null.input_skew(time, signals["ref_pd"], signals["div"], supply() / 2, REFERENCE,
                           stop - PERIODS * REFERENCE, stop)
    return offset, current, late - early, power, skew


def main():
    where = ngspice.folder("detector")
    centre, width, enable = pulse_timing(where)
    currents = static_currents(where)

    slopes = {}
    for key, (equal, unequal) in currents.items():
        slopes[key] = null.xor_slope(equal, unequal, REFERENCE)

    # a short run finds the null roughly; each later run starts near the null of the run
    # before, because the filter charges with the average current and so scales the current
    # measured in the window, which moves the estimate in proportion to its distance
    offset, current, _, _, _ = main_run(where, "locate", 0.9, centre, enable, LOCATE_STOP)
    target = null.null_offset(offset, current, slopes["3_09"])
    nulls, drifts, skews, power = {}, {}, {}, 0.0
    for vctrl in (1.4, 0.4, 0.9):
        label = f"{int(round(vctrl * 10)):02d}"
        target = max(-0.9 * RING / 4, min(0.9 * RING / 4, target))
        offset, current, drift, power, skew = main_run(where, f"main_{label}", vctrl, centre + target, enable, STOP)
        nulls[label] = null.null_offset(offset, current, slopes[f"3_{label}"])
        skews[label] = skew + nulls[label] - offset
        drifts[label] = drift / slopes[f"3_{label}"]
        target = nulls[label]

    _, phase_error = null.worst(nulls)
    print(f"phase_error_ps = {abs(phase_error) * 1e12:.2f}")
    for label in sorted(nulls):
        print(f"null_{label}_ps = {nulls[label] * 1e12:.2f}")
    print(f"null_spread_ps = {(max(nulls.values()) - min(nulls.values())) * 1e12:.2f}")
    print(f"null_drift_ps = {max(abs(value) for value in drifts.values()) * 1e12:.2f}")
    _, skew = null.worst(skews)
    print(f"detector_own_null_ps = {skew * 1e12:.2f}")
    for code in CODES:
        equal, unequal = currents[f"{code}_09"]
        print(f"ipd_code{code}_ua = {(equal - unequal) / 2 * 1e6:.3f}")
    print(f"pulse_width_ps = {width * 1e12:.1f}")
    print(f"detector_power_uw = {power * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"detector bench failed: {error}", file=sys.stderr)
        sys.exit(1)
