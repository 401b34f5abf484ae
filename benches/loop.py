"""Closed-loop bench: the analog top locked at 1200 and 600 MHz from preset codes and voltages.

Figures, for each run:
  locked          1 when the settling test held before 5 us and the final window is steady: every
                  pulse within a quarter ring period of the centred point, a drift below 2 ps across
                  the window, and slip low throughout; 0 otherwise. A run whose ring has slipped 20
                  cycles after release is ended there as not locked.
  start_error_ps  distance of the free-running ring from the centred point at the first pulse, from
                  the crossings before that pulse extended to its centre.
  phase_error_ps  distance of the mean injection offset (ring stage C rising crossing minus pulse
                  centre) over the final window from the centred offset, the offset that the same
                  ring shows under injection when it free-runs at exactly N x 200 MHz.
  spur_dbc        (1200 MHz) largest line of clk_out at k x 100 MHz from the carrier, k = 1 to 11,
                  over the final window of 20 reference periods, relative to the carrier.
  power_mw        (1200 MHz) mean current of the IP's own supply over the final window, times vdd;
                  the clkbuf_16 load and the bench's sources have supplies of their own.
"""

import json
import os
import re
import sys
from time import monotonic
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import edges
import loopmeas
import ngspice
from edges import MeasureError

REFERENCE = 100e6
SETTINGS = {1200: dict(ratio=3, n=6, code=3), 1000: dict(ratio=2, n=5, code=2),
            800: dict(ratio=1, n=4, code=1), 600: dict(ratio=0, n=3, code=0)}
# the sign-off runs 1200 and 600 MHz; `make ratios` sets LOOP_RUNS=800,1000 for the other two
RUNS = {run: SETTINGS[run] for run in map(int, os.environ.get("LOOP_RUNS", "1200,600").split(","))}
STRENGTH = 4

STEPS_PER_CYCLE = 50
SOURCE_OHMS = 50
EDGE = 100e-12
SETTLE_START = 8e-9
FREE_STOP = 30e-9
CENTRED_STOP = 160e-9
CENTRED_FROM = 100e-9
FIRST_EDGE = 20e-9
START_FRACTION = 0.42
LOCK_TIME = 200e-9
SPAN = 20 / REFERENCE
SEGMENT = 10 / REFERENCE
LEAST = int(0.9 * 2 * REFERENCE * SPAN)
LIMIT = 5e-6
TOLERANCE = 1e-12
DRIFT = 2e-12
SECANT_TOLERANCE = 2e-5
SIDEBANDS = 11
# a run that has slipped this often after release cannot settle; it ends there, not locked
SLIP_LIMIT = 20

LOG = None


def log(*words):
    print(*words, file=LOG, flush=True)


def level(bit):
    return "{vdd}" if bit else "0"


def bits(value, count):
    return [(value >> k) & 1 for k in reversed(range(count))]


def controls(run, band, preset_edge=None):
    """Sources for the digital controls, held at preset levels; preset and pd_en switch at preset_edge."""
    setting = RUNS[run]
    lines = [f"ven en 0 {{vdd}}", "vinj_en inj_en 0 {vdd}", "vclk_en clk_en 0 {vdd}", "vdiv_sync div_sync 0 {vdd}"]
    lines += [f"vband{5 - k} band{5 - k} 0 {level(bit)}" for k, bit in enumerate(bits(band, 6))]
    lines += [f"vstrength{2 - k} strength{2 - k} 0 {level(bit)}" for k, bit in enumerate(bits(STRENGTH, 3))]
    lines += [f"vratio{1 - k} ratio{1 - k} 0 {level(bit)}" for k, bit in enumerate(bits(setting["ratio"], 2))]
    lines += [f"vipd_code{1 - k} ipd_code{1 - k} 0 {level(bit)}" for k, bit in enumerate(bits(setting["code"], 2))]
    if preset_edge is not None:
        lines += [f"vpreset preset 0 pwl(0 {{vdd}} {preset_edge:.6g} {{vdd}} {preset_edge + EDGE:.6g} 0)",
                  f"vpd_en pd_en 0 pwl(0 0 {preset_edge:.6g} 0 {preset_edge + EDGE:.6g} {{vdd}})"]
    return lines


def reference(first_edge):
    return [f"vref ref_source 0 pulse(0 {{vdd}} {first_edge:.12g} {EDGE:g} {EDGE:g} {1 / (2 * REFERENCE) - EDGE:g} "
            f"{1 / REFERENCE:g})", f"rref ref_source ref_in {SOURCE_OHMS}"]


def clock_load():
    return ["xclock_load clk_out 0 0 vdd_load vdd_load tile_clock sky130_fd_sc_hd__clkbuf_16",
            "cclk_out clk_out 0 20f",
            "* tile clock net behind the buffer, estimate",
            "ctile_clock tile_clock 0 50f",
            "vload vdd_load 0 {vdd}"]


def start_kick(run, prefix=""):
    """A balanced differential ring sits at its unstable point after the operating point, so stage C
    starts from a forced imbalance.

    The imbalance leaves the divider's counted clock low (clk_ring for even N, clk_ring_b for odd N):
    with that clock held high the divider's dynamic stages have no operating point, and ngspice falls
    back to a transient operating point that does not finish.
    """
    high, low = "{0.55*vdd}", "{0.75*vdd}"
    if SETTINGS[run]["n"] % 2:
        high, low = low, high
    return [f".ic v({prefix}ring_p)={high} v({prefix}ring_n)={low}"]


def ring_blocks():
    return ["vip vdd 0 {vdd}",
            "xbias vdd 0 en nbias_ring nbias_inj nbias_pd vmid bias",
            "xring vdd 0 vctrl band5 band4 band3 band2 band1 band0 strength2 strength1 strength0 inj_en pulse pulse_b",
            "+ nbias_ring nbias_inj ring_p ring_n ring",
            "xoutbuf vdd 0 ring_p ring_n clk_en clk_ring clk_ring_b clk_out outbuf",
            "* wire estimates as in the top, divider inputs included",
            "cring_p ring_p 0 3f", "cring_n ring_n 0 3f", "cclk_ring clk_ring 0 12f", "cclk_ring_b clk_ring_b 0 12f",
            "cvctrl vctrl 0 15f"]


def step(run):
    return 1 / (run * 1e6 * STEPS_PER_CYCLE)


def simulate(title, body, where, name, minutes=10):
    text = ngspice.deck(title, "\n".join(body), [ngspice.ROOT / "circuits" / "ilcm.sp", ngspice.standard_cells()])
    return ngspice.run(text, where, name, minutes)


def free_frequency(run, band, where, name, vctrl=None):
    """Free-running frequency of ring, outbuf and bias, at vmid or at a given vctrl."""
    body = ring_blocks() + controls(run, band) + clock_load() + start_kick(run)
    body += ["vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}"]
    body += ["vtie vctrl vmid 0"] if vctrl is None else [f"vctrl vctrl 0 {vctrl:.6f}"]
    body += [".control", f"tran {step(run):.4g} {FREE_STOP:g} 0 {step(run):.4g}",
             f"wrdata {name}.txt v(ring_p) v(ring_n)", ".endc"]
    simulate(f"free-running ring, band {band}", body, where, name)
    time, signals = edges.load(Path(where) / f"{name}.txt", ["p", "n"])
    return edges.frequency(time, signals["p"] - signals["n"], 0.0, SETTLE_START)


def centred_offset(run, band, vctrl, where):
    """Offset of stage C's rising crossing from the pulse centre under injection, ring free-running at target."""
    first = 10e-9
    body = ring_blocks() + controls(run, band) + clock_load() + start_kick(run) + reference(first)
    body += [f"vctrl vctrl 0 {vctrl:.6f}",
             "xpulsegen vdd 0 ref_in pulse pulse_b pulse_rise ref_clk ref_pd ref_pd_b pulsegen",
             "* wire estimates as in the top, next-stage inputs as estimates; the divider is left out, since",
             "* its inputs are in the clock line estimates and it has no operating point at ff_cold",
             "cpulse pulse 0 15f", "cpulse_b pulse_b 0 15f", "cpulse_rise pulse_rise 0 12f",
             "cref_pd ref_pd 0 15f", "cref_pd_b ref_pd_b 0 15f", "cref_clk ref_clk 0 5f",
             ".control", f"tran {step(run):.4g} {CENTRED_STOP:g} 0 {step(run):.4g}",
             "wrdata centred.txt v(ring_p) v(ring_n) v(pulse)", ".endc"]
    simulate("centred injection point", body, where, "centred")
    time, signals = edges.load(Path(where) / "centred.txt", ["p", "n", "pulse"])
    crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
    centres, _ = edges.pulse_centres(time, signals["pulse"], vdd() / 2)
    period = 1 / (run * 1e6)
    offsets = loopmeas.injection_offsets(crossings, centres, period)
    late = offsets[centres > CENTRED_FROM]
    if late.size < 10:
        raise MeasureError(f"{late.size} pulses after {CENTRED_FROM:g} s in the centred run")
    spread = edges.wrap(late - late[0], period)
    if np.ptp(spread) > 10e-12:
        raise MeasureError(f"the ring did not settle under injection at {vctrl:.4f} V: offsets {late * 1e12} ps")
    return float(edges.wrap(late[0] + spread.mean(), period)), float(centres[0] - first)


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set: run the bench through signoff") from None


PROBES = "v(xilcm.ring_p) v(xilcm.ring_n) v(xilcm.pulse) v(slip)"
FINAL = PROBES + " v(clk_out) i(vip) v(xilcm.vctrl)"


def loop_deck(run, band, first_edge, preset_edge, plan, stop):
    body = ["vip vdd 0 {vdd}",
            "xilcm vdd 0 ref_in en band5 band4 band3 band2 band1 band0 strength2 strength1 strength0 inj_en",
            "+ ratio1 ratio0 ipd_code1 ipd_code0 pd_en preset div_sync clk_en clk_out ref_clk div_out slip ilcm",
            "* logic inputs, estimates",
            "cref_clk ref_clk 0 5f", "cdiv_out div_out 0 5f", "cslip slip 0 5f"]
    body += controls(run, band, preset_edge) + reference(first_edge) + clock_load() + start_kick(run, "xilcm.")
    body += [".control", f"save {FINAL}"]
    if plan is None:
        body += [f"tran {step(run):.4g} {stop:g} 0 {step(run):.4g}", f"wrdata prerun.txt {PROBES}"]
    else:
        script = Path(__file__).resolve()
        body += ["set done = 0", "let segment = 0",
                 f"stop when time > {plan['first_stop']:.6g}",
                 f"tran {step(run):.4g} {stop:g} 0 {step(run):.4g}",
                 "set runplot = $curplot",
                 f"while segment < {plan['segments']}",
                 "let segment = segment + 1",
                 f"wrdata segment.txt {PROBES}",
                 "shell rm -f verdict.raw",
                 f"shell {sys.executable} {script} verdict .",
                 "load verdict.raw",
                 "set done = $&done",
                 "set nextstop = $&nextstop",
                 "destroy $curplot",
                 "setplot $runplot",
                 "if $done = 1",
                 "break",
                 "end",
                 "delete all",
                 "stop when time > $nextstop",
                 "resume",
                 "end",
                 f"wrdata final.txt {FINAL}",
                 "rusage all"]
    body += [".endc"]
    return body


def write_verdict(folder, done, next_stop):
    (Path(folder) / "verdict.raw").write_text(
        "Title: verdict\nDate: none\nPlotname: verdict\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
        f"Variables:\n\t0\tdone\tnotype\n\t1\tnextstop\ttime\nValues:\n0\t{int(done)}\n\t{next_stop:.9e}\n")


def offsets_of(time, signals, period):
    crossings = loopmeas.stage_crossings(time, signals["ring_p"], signals["ring_n"])
    centres, _ = edges.pulse_centres(time, signals["pulse"], vdd() / 2)
    return crossings, centres, loopmeas.injection_offsets(crossings, centres, period)


def verdict(folder):
    """One settling check between segments; called by ngspice, answers through verdict.raw.

    A check that fails ends the run at once and leaves its reason in verdict.error.
    """
    folder = Path(folder)
    try:
        check(folder)
    except Exception as error:
        (folder / "verdict.error").write_text(f"{type(error).__name__}: {error}\n")
        write_verdict(folder, True, 0.0)
        raise


def check(folder):
    state = json.loads((folder / "plan.json").read_text())
    time, signals = edges.load(folder / "segment.txt", ["ring_p", "ring_n", "pulse", "slip"])
    now = float(time[-1])
    period = state["period"]
    _, centres, offsets = offsets_of(time, signals, period)
    if state["phase"] == "settling":
        ready, _ = loopmeas.settled(centres, offsets, state["centred"], period, state["release"], SPAN, TOLERANCE, LEAST)
        slipped = loopmeas.slips(centres, edges.wrap(offsets - state["centred"], period), period, state["release"])
        if ready:
            state.update(phase="final", settled=now, final_start=now)
            next_stop = now + SPAN + 2 / REFERENCE
        elif now >= LIMIT or slipped >= SLIP_LIMIT:
            state["slips"] = slipped
            state.update(phase="done", settled=None, final_start=now - SPAN)
            next_stop = now
        else:
            next_stop = min(now + state["segment"], LIMIT + 1e-9)
    elif now >= state["final_start"] + SPAN:
        state["phase"] = "done"
        next_stop = now
    else:
        next_stop = state["final_start"] + SPAN + 2 / REFERENCE
    (folder / "plan.json").write_text(json.dumps(state))
    print(f"check at {now * 1e9:.1f} ns: {state['phase']}")
    write_verdict(folder, state["phase"] == "done", next_stop)


def run_loop(run):
    """One closed-loop run from preset codes; returns its figures."""
    setting = RUNS[run]
    target = setting["n"] * 2 * REFERENCE
    where = ngspice.folder(f"loop{run}")
    period = 1 / target

    # band search at vmid
    band, measured = loopmeas.band_search(lambda code: free_frequency(run, code, where / "band", f"band{code}"), target)
    log(f"{run}: band {band}, measured", {code: round(value / 1e6, 2) for code, value in sorted(measured.items())})

    # centred injection point at exactly the target
    start = vdd() / 2
    vctrl, found = loopmeas.secant(lambda voltage: free_frequency(run, band, where / "secant", f"v{voltage:.5f}", voltage),
                                   target, start, start + 0.05, SECANT_TOLERANCE)
    centred, centre_delay = centred_offset(run, band, vctrl, where / "centred")
    log(f"{run}: free-running at {found / 1e6:.4f} MHz with vctrl {vctrl:.4f} V; centred offset "
        f"{centred * 1e12:.2f} ps; pulse centre {centre_delay * 1e12:.1f} ps after the reference edge")

    # first edge from the free-running ring of the loop deck itself; the ring starts on the side
    # towards which it drifts, so that it is pulled in without a slip
    sign = 1.0 if measured[band] > target else -1.0
    simulate("loop pre-run", loop_deck(run, band, 1e-6, 2e-6, None, FIRST_EDGE + 8e-9), where / "prerun", "prerun")
    time, signals = edges.load(where / "prerun" / "prerun.txt", ["ring_p", "ring_n", "pulse", "slip"])
    crossings = loopmeas.stage_crossings(time, signals["ring_p"], signals["ring_n"])
    first_edge = loopmeas.first_edge(crossings, time[-1], centre_delay, centred, sign * START_FRACTION, FIRST_EDGE)

    # closed loop in segments until settled, then one final window
    release = first_edge + LOCK_TIME
    main = where / "main"
    main.mkdir(parents=True, exist_ok=True)
    plan = dict(phase="settling", period=period, centred=centred, release=release, segment=SEGMENT,
                first_stop=release + 2 * SPAN, segments=int((LIMIT - release) / SEGMENT) + 6)
    (main / "plan.json").write_text(json.dumps(plan))
    stop = LIMIT + 2 * SPAN
    began = monotonic()
    report = simulate(f"closed loop at {run} MHz", loop_deck(run, band, first_edge, release, plan, stop), main, "loop",
                      minutes=60)
    elapsed = monotonic() - began
    if (main / "verdict.error").exists():
        raise MeasureError(f"{run}: settling check failed: {(main / 'verdict.error').read_text().strip()}")
    state = json.loads((main / "plan.json").read_text())
    if state["phase"] != "done":
        raise MeasureError(f"{run}: the run ended before its final window ({state['phase']})")
    usage = dict(re.findall(r"(?m)^(Accepted timepoints|Rejected timepoints|Transient analysis time) = ([\d.eE+-]+)", report))
    points = int(usage.get("Accepted timepoints", 0))
    if points:
        log(f"{run}: {points} time points, {usage.get('Rejected timepoints')} rejected, transient analysis "
            f"{float(usage['Transient analysis time']):.1f} s, {1e3 * float(usage['Transient analysis time']) / points:.2f} ms "
            f"a point; {elapsed:.1f} s in all with the settling checks")

    time, signals = edges.load(main / "final.txt", ["ring_p", "ring_n", "pulse", "slip", "clk_out", "current", "vctrl"])
    crossings, centres, offsets = offsets_of(time, signals, period)
    start, _ = loopmeas.start_offset(crossings, centres[0], centred, centres[0] - 0.5 * period)
    begin = state["final_start"]
    error, drift, worst = loopmeas.final_window(centres, offsets, centred, period, begin, SPAN, LEAST)
    keep = (time >= begin) & (time <= begin + SPAN)
    slipped = bool(np.any(signals["slip"][keep] > vdd() / 2))
    locked = state["settled"] is not None and abs(drift) < DRIFT and worst < period / 4 and not slipped
    log(f"{run}: first edge {first_edge * 1e9:.3f} ns, release {release * 1e9:.1f} ns, settled "
        f"{state['settled'] and state['settled'] * 1e9} ns, drift {drift * 1e12:.2f} ps, worst {worst * 1e12:.1f} ps, "
        f"slip {slipped}, cycle slips at the end of settling {state.get('slips', 0)}, "
        f"vctrl {signals['vctrl'][keep].mean():.4f} V")
    figures = dict(locked=int(locked), start_error_ps=abs(start) * 1e12, phase_error_ps=abs(error) * 1e12)
    if run == 1200:
        figures["spur_dbc"] = loopmeas.spur_dbc(time, signals["clk_out"], begin, 20, REFERENCE, target, SIDEBANDS)
        figures["power_mw"] = loopmeas.mean_power(time, -signals["current"], begin, begin + SPAN, vdd()) * 1e3
    return figures


def main():
    global LOG
    LOG = open(Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop.log", "w")
    failed = []
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {run: pool.submit(run_loop, run) for run in RUNS}
        results = {}
        for run, future in futures.items():
            try:
                results[run] = future.result()
            except MeasureError as error:
                failed.append(f"{run} MHz: {error}")
    for run in RUNS:
        for name, value in results.get(run, {}).items():
            print(f"{name} = {value:.6g}")
    for run in RUNS:
        for name, value in results.get(run, {}).items():
            print(f"{name}_{run} = {value:.6g}")
    for message in failed:
        log(message)
        print(message, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "verdict":
        verdict(sys.argv[2])
    else:
        sys.exit(main())
