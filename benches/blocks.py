"""Deck lines shared by every bench: the top's blocks and wires, the loads of absent blocks, the
tile load, the reference and the digital controls.

Block instances and wire estimates are read from the subcircuit ilcm in circuits/ilcm.sp, so that a
bench holding some of the blocks gets exactly the top's lines for them.
"""

import os
import re
from pathlib import Path

import numpy as np

import cosim
import edges
import loopmeas
import ngspice
import null
from edges import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits" / "ilcm.sp"

REFERENCE = 100e6
SOURCE_OHMS = 50
EDGE = 100e-12

# ratio and detector codes of each output, in MHz
RATIOS = {1200: dict(ratio=3, n=6, code=3), 1000: dict(ratio=2, n=5, code=2),
          800: dict(ratio=1, n=4, code=1), 600: dict(ratio=0, n=3, code=0)}

# input loads of blocks that a bench leaves out, in fF, estimates from their input gates
ABSENT_LOADS = {
    "divider": {"clk_ring": 4, "clk_ring_b": 4, "pulse_rise": 2},
    "detector": {"div_out": 5, "div_out_b": 5, "ref_pd": 5, "ref_pd_b": 5},
    "ring": {"pulse": 12, "pulse_b": 12, "vctrl": 110},
    "logic": {"ref_clk": 5, "slip": 5, "div_out": 5},
}

STRENGTH = 4
STEPS_PER_CYCLE = 40
LIMIT = 5e-6

# after a band switch the ring's period drifts with a time constant near 6 ns
SEARCH_SETTLE = 8e-9
SEARCH_CYCLES = 5
TUNE_SETTLE = 2e-9
TUNE_CYCLES = 10
TUNE_STEP = 0.02
TUNE_TOLERANCE = 1e-4

# the ring settles from its start for about 20 ns, and every deck that is tuned, centred or
# started in lock leaves it that long before the first pulse
PRE_RUN = 20e-9
PULSE_GUESS = 730e-12

# run 2 carries run 1's free-running frequency, not its Vctrl: at the same Vctrl the ring in the
# whole top ran 2 MHz faster at 600 MHz (tt) than the fit of the ring deck that run 1 uses
TRIM_MEASURE = 8e-9
TRIM_SETTLE = 4e-9
TRIM_MOST = 0.12
TRIM_STEPS = 2
TRIM_MEASURE_AGAIN = 7e-9
CENTRED_FRACTION = 0.12

# centring: the free run reaches the first pulse's shift window, and the pulses start
# CENTRING_LEAD ahead of the centred point, far enough for the pull to be fitted. Pair means of
# a settled ring still scatter by about 3 ps at 600 MHz, so the last CENTRED_PAIRS pairs must lie
# within CENTRED_SPREAD and their mean is the centred point
PULSE_EDGE = 1.5e-9
LEAD_MOST = 1.5e-9
FREE_FIRST = PULSE_EDGE + LEAD_MOST + 1e-9
CENTRING_LEAD = 70e-12
# a run that starts within CENTRING_START_LEAST of its centred point leaves only the offsets' noise, a
# few picoseconds, to fit the pull by, so it runs again with its pulses twice as far ahead
CENTRING_START_LEAST = 20e-12
CENTRING_MATCH = 1e-12
CENTRING_FIRST = {1200: 10, 1000: 10, 800: 12, 600: 12}
# the pull of one pulse is weakest at ss, 1.89 V, 125 C, where 16 pulses at 1200 MHz still left the
# pair means moving 2 ps a pair
CENTRING_MOST = {1200: 40, 1000: 40, 800: 40, 600: 48}
CENTRED_PAIRS = 3
CENTRED_SPREAD = 3e-12
DIVIDED_SETTLE = 4e-9
DIVIDED_MOST = 12
CENTRING_PROBES = "v(ring_p) v(ring_n) v(pulse) v(ref_pd) v(ref_pd_b)"
DIVIDED_PROBES = "v(ring_p) v(ring_n) v(clk_ring) v(clk_ring_b) v(div_out) v(div_out_b)"

# at ff_cold gmin stepping fails on the centring deck after about 15 s, and source stepping then
# finds the operating point from scratch, so that corner goes to source stepping at once (same levels)
CENTRING_SOURCE_STEPPING = {"ff_cold"}

# at ff_cold neither gmin nor source stepping finds the whole top's operating point, and
# ngspice's default fallback, a transient of 10 us, did not end in 16 minutes; 10 ns of it does.
# That transient drops .ic, so the states that a run starts from are held by the bench's own
# transconductors (holds, release). It is only a fallback: started from zero it leaves the
# detector's working-point integrator far from its level and divider nodes at tens of volts.
OPERATING_POINT = "optran 1 1 1 1n 10n 0"
HOLD_SIEMENS = 1

# the detector's working-point integrator (1.2 pF) settles over microseconds, so run 2 starts it
# from run 1's level, as it does the filter, and with it every inner node of the detector, which the
# transient operating point leaves unsettled
DETECTOR_STATE = "xdetector.vi"

# nets of the loop decks that are neither the top's nor inside it
BENCH_NETS = {"ref_source", "vdd_tile", "tile_clock"}

CONTROLS = (("en", 1), ("band", 6), ("strength", 3), ("inj_en", 1), ("ratio", 2), ("ipd_code", 2),
            ("pd_en", 1), ("preset", 1), ("div_sync", 1), ("clk_en", 1))


class Instance:
    def __init__(self, name, nodes, cell):
        self.name, self.nodes, self.cell = name, nodes, cell

    def line(self, nets):
        """The top's instance line with its nets renamed; continuation lines are joined."""
        return " ".join([self.name] + [nets.get(node, node) for node in self.nodes] + [self.cell])


class Wire:
    def __init__(self, name, net, ground, value, note):
        self.name, self.net, self.ground, self.value, self.note = name, net, ground, value, note

    def line(self, nets):
        text = f"{self.name} {nets.get(self.net, self.net)} {nets.get(self.ground, self.ground)} {self.value}"
        return f"{text} $ {self.note}" if self.note else text


def logical_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the file")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse(path=TOP):
    """The subcircuit ilcm: its ports, its block instances by cell name and its wire capacitors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    ports, instances, wires, inside = None, {}, [], False
    for line in logical_lines(text):
        words = line.split("$")[0].split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == "ilcm":
            ports, inside = words[2:], True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2 or nodes[-1] in instances:
                raise MeasureError(f"{path}: unreadable or repeated block line: {line}")
            instances[nodes[-1]] = Instance(words[0], nodes[:-1], nodes[-1])
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise MeasureError(f"{path}: unreadable wire line: {line}")
            note = line.split("$", 1)[1].strip() if "$" in line else ""
            wires.append(Wire(words[0], words[1], words[2], words[3], note))
        elif inside:
            raise MeasureError(f"{path}: unexpected line in ilcm: {line}")
    if ports is None or not inside:
        raise MeasureError(f"{path}: no subcircuit ilcm")
    if not instances:
        raise MeasureError(f"{path}: ilcm holds no blocks")
    return ports, instances, wires


def inner_nets(cell):
    """Nets of a block's subcircuit that are not its ports, from circuits/CELL.sp."""
    path = ROOT / "circuits" / f"{cell}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    ports, nets, inside = None, set(), False
    for line in logical_lines(text):
        words = line.split("$")[0].split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = set(words[2:]), True
        elif keyword == ".ends" and inside:
            break
        elif inside and keyword[0] in "xmcr":
            nodes = [word for word in words[1:] if "=" not in word]
            nets.update(nodes[:-1] if keyword[0] == "x" else nodes[:2])
    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return sorted(nets - ports)


def blocks(cells, ground="0", supplies=None, path=TOP):
    """Instance lines of the named blocks, in the top's order, with the top's wire estimates on
    every net that they touch and the estimated loads of the absent blocks on those nets.

    vss becomes ground; supplies maps a cell to its own vdd net (a bench that measures one block's
    current). The logic is never in the top, so its loads are always added.
    """
    ports, instances, wires = parse(path)
    unknown = set(cells) - set(instances)
    if unknown:
        raise MeasureError(f"no block {', '.join(sorted(unknown))} in {path}")
    supplies = supplies or {}
    chosen = [instance for cell, instance in instances.items() if cell in cells]
    lines = []
    for instance in chosen:
        lines.append(instance.line({"vss": ground, "vdd": supplies.get(instance.cell, "vdd")}))
    touched = {node for instance in chosen for node in instance.nodes} - {"vdd", "vss"}
    estimates = [wire.line({"vss": ground}) for wire in wires if wire.net in touched]
    if estimates:
        lines += ["* wires of the top"] + estimates
    loads = []
    for cell, table in ABSENT_LOADS.items():
        if cell in cells:
            continue
        for net, femtofarads in table.items():
            if net in touched:
                loads.append(f"c{cell}_{net} {net} {ground} {femtofarads}f")
    if loads:
        lines += ["* inputs of absent blocks, estimates"] + loads
    return lines


def top(name="xilcm", ground="0", logic=True, path=TOP):
    """The whole top as one instance, its ports on nets of the same names, with the logic's loads."""
    ports, _, _ = parse(path)
    lines = [" ".join([name] + [ground if port == "vss" else port for port in ports] + ["ilcm"])]
    if logic:
        lines += ["* logic inputs, estimates"]
        lines += [f"clogic_{net} {net} {ground} {value}f" for net, value in ABSENT_LOADS["logic"].items()
                  if net in ports]
    return lines


def supply_source(net="vdd", name="vip"):
    return [f"{name} {net} 0 {{vdd}}"]


def tile_load(net="clk_out", supply_net="vdd_tile"):
    """One clkbuf_16 of the tile on its own supply, with 20 fF of wire before it and 50 fF after."""
    return [f"vtile {supply_net} 0 {{vdd}}",
            f"xtile {net} 0 0 {supply_net} {supply_net} tile_clock sky130_fd_sc_hd__clkbuf_16",
            "* tile clock wiring, estimates",
            f"ctile_in {net} 0 20f",
            "ctile_clock tile_clock 0 50f"]


def reference_edges(first_edge, stop, frequency=REFERENCE, step_time=None, step=0.0):
    """Times of the reference's rising and falling edges up to stop; edges after step_time move by step."""
    half = 0.5 / frequency
    count = int(np.ceil((stop - first_edge) / half)) + 1
    times = first_edge + half * np.arange(max(count, 1))
    if step_time is not None:
        times = np.where(times >= step_time, times + step, times)
    return times


def reference_pwl(first_edge, stop, level="{vdd}", frequency=REFERENCE, step_time=None, step=0.0):
    """The reference as a PWL over [0, stop] with 100 ps edges, rising first at first_edge; edges
    from step_time on move by step (positive: later)."""
    if abs(step) >= 0.5 / frequency - 2 * EDGE:
        raise MeasureError(f"a phase step of {step:g} s does not fit half a reference period")
    points = ["0 0"]
    for index, time in enumerate(reference_edges(first_edge, stop, frequency, step_time, step)):
        low, high = ("0", level) if index % 2 == 0 else (level, "0")
        points += [f"{time:.12g} {low}", f"{time + EDGE:.12g} {high}"]
    return f"pwl({' '.join(points)})"


def reference(first_edge, frequency=REFERENCE, node="ref_in", stop=None, step_time=None, step=0.0):
    """The reference through 50 ohm with 100 ps edges, rising first at first_edge.

    With step_time, every edge from then on is moved by step (positive: later), as a PWL over [0, stop].
    """
    lines = [f"rref ref_source {node} {SOURCE_OHMS}"]
    if step_time is None:
        return [f"vref ref_source 0 pulse(0 {{vdd}} {first_edge:.12g} {EDGE:g} {EDGE:g} "
                f"{0.5 / frequency - EDGE:.12g} {1 / frequency:.12g})"] + lines
    if stop is None:
        raise MeasureError("a reference with a phase step needs a stop time")
    return [f"vref ref_source 0 {reference_pwl(first_edge, stop, '{vdd}', frequency, step_time, step)}"] + lines


def bits(value, count):
    if not 0 <= value < 1 << count:
        raise MeasureError(f"code {value} does not fit {count} bits")
    return [(value >> bit) & 1 for bit in reversed(range(count))]


def source(net, setting):
    """A control source: a level (0 or 1), or a list of (time, level) switching with 100 ps edges."""
    if isinstance(setting, (list, tuple)):
        points, level = [], setting[0][1] if setting and setting[0][0] <= 0 else 0
        points.append(f"0 {{vdd*{level}}}")
        for time, new in setting:
            if time <= 0:
                continue
            points += [f"{time:.12g} {{vdd*{level}}}", f"{time + EDGE:.12g} {{vdd*{new}}}"]
            level = new
        return f"v{net} {net} 0 pwl({' '.join(points)})"
    if setting not in (0, 1):
        raise MeasureError(f"{net}: level {setting} is neither 0 nor 1")
    return f"v{net} {net} 0 {{vdd*{setting}}}"


def controls(output=None, band=0, strength=4, **levels):
    """Sources of the digital controls, held at preset levels unless a level is a list of switchings.

    output sets ratio and ipd_code from RATIOS; any control can be given by name (inj_en=0,
    preset=[(0, 1), (200e-9, 0)]), or None to leave its source to the bench. Multi-bit codes take
    integers. Defaults: enabled, injecting, detector on, preset released, divider restart armed,
    output enabled.
    """
    values = dict(en=1, band=band, strength=strength, inj_en=1, ratio=0, ipd_code=0, pd_en=1, preset=0,
                  div_sync=1, clk_en=1)
    if output is not None:
        if output not in RATIOS:
            raise MeasureError(f"no ratio for {output} MHz")
        values.update(ratio=RATIOS[output]["ratio"], ipd_code=RATIOS[output]["code"])
    unknown = set(levels) - set(values)
    if unknown:
        raise MeasureError(f"no control {', '.join(sorted(unknown))}")
    values.update(levels)
    lines = []
    for name, width in CONTROLS:
        if values[name] is None:
            continue
        if width == 1:
            lines.append(source(name, values[name]))
        else:
            for bit, level in zip(reversed(range(width)), bits(values[name], width)):
                lines.append(source(f"{name}{bit}", level))
    return lines


def kick_levels(odd, prefix=""):
    """Initial imbalance of the ring's last stage, so that it leaves its balanced operating point.

    The side is chosen so that the divider's counted clock (clk_ring_b for odd N) starts low: with it
    high the divider's dynamic stages have no operating point.
    """
    high, low = "{0.55*vdd}", "{0.75*vdd}"
    if odd:
        high, low = low, high
    return {f"{prefix}ring_p": high, f"{prefix}ring_n": low}


def kick(odd, prefix=""):
    return [".ic " + " ".join(f"v({node})={level}" for node, level in kick_levels(odd, prefix).items())]


def hold_name(node):
    return re.sub(r"\W", "_", node)


def holds(levels):
    """Transconductors that hold each node at its level through the operating point, until release."""
    lines = []
    for node, level in levels.items():
        name = hold_name(node)
        lines += [f"vhold_{name} hold_{name} 0 {level}", f"ghold_{name} 0 {node} hold_{name} {node} {HOLD_SIEMENS}"]
    return lines


def release(nodes):
    return [f"alter @ghold_{hold_name(node)}[gain] = 0" for node in nodes]


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set: run the bench through signoff") from None


def step(output, per_cycle=STEPS_PER_CYCLE):
    return 1 / (output * 1e6 * per_cycle)


def deck(title, body, includes=()):
    return ngspice.deck(title, "\n".join(body), [TOP, ngspice.standard_cells(), *includes])


def ring_frequency(rises, begin):
    rises = rises[rises >= begin]
    if rises.size < 3:
        raise MeasureError(f"{rises.size} ring crossings in a trial, too few for a frequency")
    return (rises.size - 1) / (rises[-1] - rises[0])


def ring_crossings(path, prefix=""):
    time, signals = edges.load(path, ["p", "n"])
    return loopmeas.stage_crossings(time, signals["p"], signals["n"])


def tuning(output, where, tolerance=TUNE_TOLERANCE, then=None):
    """Band search at vmid, as the logic does it, and the Vctrl for exactly N x 200 MHz, in one
    continuous transient of ring, outbuf and bias: each trial switches band or Vctrl and resumes.

    With then, the session is handed on as a FreeRun from a fresh start at the tuned Vctrl, and
    then(tuned, free) is kept under the key "then".
    """
    target = output * 1e6
    tick = step(output)
    supply = vdd()
    body = supply_source() + blocks(["bias", "ring", "outbuf"]) + tile_load()
    body += controls(output, band=0, strength=STRENGTH, inj_en=0)
    body += ["vctrl vctrl 0 {vdd/2}", "* injection idle", "vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}"]
    body += kick(RATIOS[output]["n"] % 2) + [".save v(ring_p) v(ring_n) v(vmid)"]
    with ngspice.Session(deck(f"ring at {output} MHz", body), where, "tuning") as session:
        session.command("op")
        vmid = session.value("v(vmid)")
        clock = {"now": 0.0}

        def trial(settle, cycles, changes, fresh=False):
            """Switch, settle, then run until cycles whole ring cycles lie in the window."""
            if fresh:
                clock["now"] = 0.0
            begin = clock["now"] + settle
            stop = begin + cycles / target
            resume = f"tran {tick:.4e} {LIMIT:.4e} 0 {tick:.4e}" if clock["now"] == 0 else "resume"
            session.command(*changes, "delete all", f"stop when time > {stop:.6e}", resume)
            while True:
                session.command("wrdata trial.txt v(ring_p) v(ring_n)")
                rises = ring_crossings(where / "trial.txt")
                count = np.count_nonzero(rises >= begin)
                if count > cycles:
                    break
                stop += (cycles + 1 - count) * 1.5 / target
                session.command("delete all", f"stop when time > {stop:.6e}", "resume")
            clock["now"] = stop
            return ring_frequency(rises, begin)

        def band(code):
            changes = [f"alter vband{bit} dc = {supply * level}" for bit, level in zip(range(5, -1, -1), bits(code, 6))]
            if clock["now"] == 0:
                changes.append(f"alter vctrl dc = {vmid:.6f}")
            return trial(SEARCH_SETTLE, SEARCH_CYCLES, changes)

        chosen, measured = loopmeas.band_search(band, target)
        points = []

        # the bank's off plates keep the state that a switch left them in, so the chosen band is
        # tuned from a fresh start, as the centred and closed-loop decks start
        def tune(voltage):
            changes = [f"alter vctrl dc = {voltage:.6f}", f"alter vinj_en dc = {supply}"]
            if not points:
                changes += [f"alter vband{bit} dc = {supply * level}"
                            for bit, level in zip(range(5, -1, -1), bits(chosen, 6))]
            frequency = trial(PRE_RUN if not points else TUNE_SETTLE, TUNE_CYCLES, changes, fresh=not points)
            points.append((voltage, frequency))
            return frequency

        second = vmid + TUNE_STEP * np.sign(measured[chosen] - target)
        vctrl, frequency = loopmeas.secant(tune, target, vmid, second, tolerance)
        tuned = dict(band=chosen, measured=measured, vmid=vmid, vctrl=vctrl, frequency=frequency, points=points)
        if then is not None:
            tuned["then"] = then(tuned, FreeRun(session, where, output, vctrl))
    return tuned


class FreeRun:
    """The tuning deck restarted at a Vctrl: its ring's crossings from the start, extended on demand."""

    def __init__(self, session, where, output, vctrl):
        self.session, self.where = session, Path(where)
        self.now = FREE_FIRST
        tick = step(output)
        text = session.command(f"alter vctrl dc = {vctrl:.6f}", "delete all", f"stop when time > {self.now:.6e}",
                               f"tran {tick:.4e} {LIMIT:.4e} 0 {tick:.4e}")
        self.state = loopmeas.initial_solution(text)
        self.marks = self.read()

    def read(self):
        self.session.command("wrdata free.txt v(ring_p) v(ring_n)")
        return ring_crossings(self.where / "free.txt")

    def until(self, time):
        """Crossings up to at least time."""
        if time > self.now:
            self.now = time
            self.session.command("delete all", f"stop when time > {self.now:.6e}", "resume")
            self.marks = self.read()
        return self.marks

    def frequency(self, begin, end):
        """Mean frequency over the whole cycles from begin to end."""
        marks = self.until(end)
        return ring_frequency(marks[marks <= end], begin)


def ring_first(lines, last):
    """Instance lines with the named cell last, so that the ring's equations come in the order of
    the free run's deck."""
    count = sum(1 for line in lines if line.startswith("x"))
    instances, rest = lines[:count], lines[count:]
    return sorted(instances, key=lambda line: line.split()[-1] == last) + rest


def centring_run(output, free, body, where, lead, name):
    """One centring session with its pulses placed lead before the free run's moved crossings."""
    target = output * 1e6
    n = RATIOS[output]["n"]
    tick = step(output)
    supply = vdd()
    probes = ["p", "n", "pulse", "ref_pd", "ref_pd_b"]
    with ngspice.Session(deck(f"centred injection at {output} MHz", body), where, name) as session:
        now = PULSE_EDGE + LEAD_MOST + 4 / target
        text = session.command(f"stop when time > {now:.6e}", f"tran {tick:.4e} {LIMIT:.4e} 0 {tick:.4e}")
        state = loopmeas.initial_solution(text)
        session.command(f"wrdata {name}.txt {CENTRING_PROBES}")
        time, signals = edges.load(where / f"{name}.txt", probes)
        crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
        centres, _ = edges.pulse_centres(time, signals["pulse"], supply / 2)
        marks = free.until(now)
        ring = float(np.mean(np.diff(marks[-n:])))

        # the free run stands in for this deck's ring only while both cross alike
        match = null.crossing_match(crossings, marks, centres[0] - ring / 2)
        if match > CENTRING_MATCH:
            raise MeasureError(f"the centring run's ring crosses {match * 1e12:.2f} ps from the free run's before "
                               "its first pulse")
        late = crossings[crossings > centres[0] + 2 * ring]
        if late.size < 2:
            raise MeasureError(f"{late.size} ring crossings after the first pulse, too few for its shift")
        shift = -float(np.mean(edges.nearest_offsets(marks, late, ring)))
        delay = float(centres[0] - PULSE_EDGE - EDGE / 2)

        # placed pulses, N crossings apart, run two more at a time until the pairs stand still.
        # Every pulse goes into the source at once: an altered PWL that grows mid-run put later
        # pulses up to 130 ps off their edges at 600 MHz
        start = now + delay + 2 * EDGE + lead - shift
        marks = free.until(start + 2 / target)
        first = int(np.searchsorted(marks, start))
        marks = free.until(marks[first] + (n * CENTRING_MOST[output] + n + 4) / target)
        placed = loopmeas.placed_pulses(marks, first, CENTRING_MOST[output], n, shift, lead)
        times = np.append(PULSE_EDGE, placed - delay - EDGE / 2)
        session.command(f"alter @vref[pwl] = [ {edge_pwl(times, supply)} ]")
        count = CENTRING_FIRST[output]
        while True:
            stop = placed[count - 1] + (n / 2 + 1) / target + EDGE
            session.command("delete all", f"stop when time > {stop:.6e}", "resume")
            session.command(f"wrdata {name}.txt {CENTRING_PROBES}")
            time, signals = edges.load(where / f"{name}.txt", probes)
            crossings = loopmeas.stage_crossings(time, signals["p"], signals["n"])
            centres, widths = edges.pulse_centres(time, signals["pulse"], supply / 2)
            centres, widths = centres[1:], widths[1:]
            if centres.size != count:
                raise MeasureError(f"{centres.size} placed pulses in the centring run, expected {count}")
            offsets = loopmeas.injection_offsets(crossings, centres, ring)
            try:
                centred = loopmeas.centred(centres, offsets, ring, centres[-2 * CENTRED_PAIRS - 1], CENTRED_SPREAD,
                                           CENTRED_PAIRS)
                break
            except MeasureError:
                if count + 2 > CENTRING_MOST[output]:
                    raise
            count += 2
        session.command("rusage all")
    return dict(time=time, signals=signals, crossings=crossings, centres=centres, widths=widths, offsets=offsets,
                centred=centred, marks=marks, first=first, count=count, times=times, state=state, match=match,
                shift=shift)


def centring(output, tuned, free, where):
    """The ring injected at its own free-running frequency in a deck of ring, outbuf, pulsegen and
    bias: the centred offset, the pull of one pulse, and the timing of the pulses, ref_pd and the
    ring crossing that clocks div_out.

    Both decks start alike, so the ring crosses where the free run does until the first pulse; the
    one reference edge at PULSE_EDGE moves its phase by a measured shift, and every later pulse is
    placed CENTRING_LEAD before a free-running crossing so moved, N crossings apart. The centred
    point is then found whatever the ring's frequency error. A run whose first pulse lands within
    CENTRING_START_LEAST of the centred point runs again with its pulses twice as far ahead.
    """
    target = output * 1e6
    n = RATIOS[output]["n"]
    supply = vdd()
    where = Path(where)
    body = supply_source() + ring_first(blocks(["bias", "ring", "outbuf", "pulsegen"]), "pulsegen") + tile_load()
    body += controls(output, band=tuned["band"], strength=STRENGTH) + kick(n % 2)
    body += [f"vctrl vctrl 0 {tuned['vctrl']:.6f}", f"rref ref_source ref_in {SOURCE_OHMS}",
             f"vref ref_source 0 pwl(0 0 {PULSE_EDGE:g} 0 {PULSE_EDGE + EDGE:g} {{vdd}})",
             f".save {CENTRING_PROBES}"]
    if ngspice.corner()[0] in CENTRING_SOURCE_STEPPING:
        body.append(".option gminsteps=0")
    for lead, name in ((CENTRING_LEAD, "centring"), (2 * CENTRING_LEAD, "centring_again")):
        run = centring_run(output, free, body, where, lead, name)
        ring = float(np.mean(np.diff(run["marks"][run["first"]:run["first"] + n * (run["count"] - 1) + 1])))
        errors = edges.wrap(run["offsets"] - run["centred"], ring)
        if abs(errors[0]) >= CENTRING_START_LEAST:
            break
    else:
        raise MeasureError(f"the centring run starts {errors[0] * 1e12:.1f} ps from its centred point with its pulses "
                           f"{2 * CENTRING_LEAD * 1e12:.0f} ps ahead, too close to fit the pull")
    pull = loopmeas.pull_fraction(errors[:-2], ring)
    time, signals, crossings = run["time"], run["signals"], run["crossings"]
    centres, widths, times, count, centred = run["centres"], run["widths"], run["times"], run["count"], run["centred"]

    # placed pulses alternate, the first after a falling reference edge
    rising, falling = centres[1::2], centres[0::2]
    delays = centres - (times[1:count + 1] + EDGE / 2)

    # the detector's cells switch where each pair crosses, so its inputs are timed as pairs
    pair = signals["ref_pd"] - signals["ref_pd_b"]
    pd = edges.crossings(time, pair, 0.0, "rise")
    pd_fall = edges.crossings(time, pair, 0.0, "fall")
    tail = centres[2]
    pd_rise_delay = np.mean(delays[1::2]) + loopmeas.delay_from(pd[pd > tail], rising)
    pd_fall_delay = np.mean(delays[0::2]) + loopmeas.delay_from(pd_fall[pd_fall > tail], falling)

    # the divided edge is clocked by the crossing N/2 ring periods after the pulse, a falling one
    # for odd N; the pulse itself moves the crossing under it, so that one does not stand in
    opposite = loopmeas.stage_crossings(time, signals["n"], signals["p"])
    counted_edges = opposite if n % 2 else crossings
    counted = {name: float(np.mean(edges.nearest_offsets(counted_edges, group[-2:] + n / 2 * ring, ring)))
               for name, group in (("rise", rising), ("fall", falling))}

    # the stand-in runs at the output in lock, so its counted crossing comes N/2 periods of the
    # output after the pulse, not N/2 of the centring ring's own
    locked = 1 / target
    return dict(vctrl=tuned["vctrl"], free_running=1 / ring, ring=ring, centred=centred, shift=run["shift"],
                match=run["match"], state=run["state"], start=float(errors[0]), lead=lead, pull=pull,
                lock=pull * 2 * REFERENCE / (2 * np.pi), pulses=int(count),
                pulse_delay=float(np.mean(delays[1::2])), pulse_fall_delay=float(np.mean(delays[0::2])),
                pulse_width=float(np.mean(widths)),
                ref_pd=dict(delay=float(pd_rise_delay), high=float(0.5 / REFERENCE + pd_fall_delay - pd_rise_delay),
                            edge=loopmeas.rise_time(time, signals["ref_pd"], supply, tail)),
                counted=counted, counted_rise=float(np.mean(delays[1::2]) + n / 2 * locked + counted["rise"]),
                counted_fall=float(np.mean(delays[0::2]) + n / 2 * locked + counted["fall"]))


def edge_pwl(times, high):
    """A reference that starts low and changes level at each time, with 100 ps edges."""
    points, level = ["0 0"], 0.0
    for time in times:
        new = high - level
        points += [f"{time:.12g} {level:g}", f"{time + EDGE:.12g} {new:g}"]
        level = new
    return " ".join(points)


def divided_path(output, tuned, free, where):
    """Delay from the ring crossing that clocks div_out to div_out's rising and falling edges, and
    div_out's rise time, with the chosen band driving outbuf and the divider.

    The divider's dynamic stages leave this deck with no operating point at ff_cold, so it starts
    without one (uic) from the free run's initial solution, the divider from its power-up state,
    and counts freely: every edge after DIVIDED_SETTLE gives the delay.
    """
    target = output * 1e6
    n = RATIOS[output]["n"]
    tick = step(output)
    supply = vdd()
    where = Path(where)
    body = supply_source() + blocks(["bias", "ring", "outbuf", "divider"]) + tile_load()
    body += controls(output, band=tuned["band"], strength=STRENGTH, inj_en=0)
    body += [f"vctrl vctrl 0 {tuned['vctrl']:.6f}", "* injection idle", "vpulse pulse 0 0", "vpulse_b pulse_b 0 {vdd}",
             "vpulse_rise pulse_rise 0 0", f".save {DIVIDED_PROBES}"]
    body += [f".ic v({name})={value:.6g}" for name, value in sorted(free.state.items())]
    probes = ["p", "n", "clk", "clk_b", "div", "div_b"]
    stop = DIVIDED_SETTLE + (2 * n + 2) / target
    with ngspice.Session(deck(f"divided path at {output} MHz", body), where, "divided") as session:
        session.command(f"stop when time > {stop:.6e}", f"tran {tick:.4e} {LIMIT:.4e} 0 {tick:.4e} uic")
        while True:
            session.command(f"wrdata divided.txt {DIVIDED_PROBES}")
            time, signals = edges.load(where / "divided.txt", probes)
            pair = signals["div"] - signals["div_b"]
            rises = edges.crossings(time, pair, 0.0, "rise")
            falls = edges.crossings(time, pair, 0.0, "fall")
            rises, falls = rises[rises > DIVIDED_SETTLE], falls[falls > DIVIDED_SETTLE]
            if rises.size >= 1 and falls[falls > rises[0]].size >= 1 and time[-1] > rises[0] + 2 / target:
                break
            if stop >= DIVIDED_SETTLE + DIVIDED_MOST * n / target:
                raise MeasureError(f"div_out did not rise and fall within {DIVIDED_MOST * n} ring periods; see {where}")
            stop += n / target
            session.command("delete all", f"stop when time > {stop:.6e}", "resume")
        session.command("rusage all")
    if n % 2:
        sources = loopmeas.stage_crossings(time, signals["n"], signals["p"])
        clocks = edges.crossings(time, signals["clk_b"], supply / 2, "rise")
    else:
        sources = loopmeas.stage_crossings(time, signals["p"], signals["n"])
        clocks = edges.crossings(time, signals["clk"], supply / 2, "rise")
    falls = falls[falls > rises[0]]
    return dict(rise=null.triggered_delay(rises, clocks, sources), fall=null.triggered_delay(falls, clocks, sources),
                edge=loopmeas.rise_time(time, signals["div"], supply, DIVIDED_SETTLE))


def path_figures(centre, divided):
    """The stand-in's timing of ref_pd and div_out, from the reference's rising edge with the ring
    at the centred point: delays of the rising edges, high times and rise times."""
    rise = centre["counted_rise"] + divided["rise"]
    fall = centre["counted_fall"] + divided["fall"]
    divided_out = dict(delay=rise, high=0.5 / REFERENCE + fall - rise, edge=divided["edge"])
    return dict(ref_pd=centre["ref_pd"], div_out=divided_out)


def fit(tuned):
    """Free-running error against Vctrl about the tuned point: gain and curvature.

    The curvature is kept only while the fit falls with Vctrl over the points and 0.1 V beyond
    them; a quadratic through points a few millivolts apart can turn over just outside them, and
    a loop run on it would then run away.
    """
    voltages, frequencies = np.array(tuned["points"]).T
    target = tuned["frequency"]
    offsets = voltages - tuned["vctrl"]
    gain, _ = np.polyfit(offsets, frequencies - target, 1)
    curvature = 0.0
    if np.unique(np.round(voltages, 4)).size >= 3:
        quadratic = np.polyfit(offsets, frequencies - target, 2)
        ends = np.array([offsets.min() - 0.1, offsets.max() + 0.1])
        if np.all(2 * quadratic[0] * ends + quadratic[1] < 0):
            curvature, gain = quadratic[0], quadratic[1]
    if gain >= 0:
        raise MeasureError(f"the ring's frequency rises with Vctrl ({gain / 1e6:.1f} MHz/V)")
    return float(gain), float(curvature)


def divider_state(output, where):
    """The divider's inner nodes with both clocks low, from an operating point of the divider alone
    at the corner.

    A dynamic stage whose clock is high has no DC solution. The divider now has a DC state of its
    own: at ff_cold these nodesets (and the same levels by .ic) make the operating point of a deck
    started with clk_ring_b high (N = 6) hang in gmin stepping, where the deck alone finds it.
    """
    body = supply_source() + ["xdivider vdd 0 clk_ring clk_ring_b pulse_rise ratio1 ratio0 div_sync div_out div_out_b "
                              "slip divider", "vclk clk_ring 0 0", "vclk_b clk_ring_b 0 0", "vpulse_rise pulse_rise 0 0"]
    body += [line for line in controls(output) if line.split()[1] in ("ratio1", "ratio0", "div_sync")]
    with ngspice.Session(deck(f"divider state at {output} MHz", body), where, "divider") as session:
        text = session.command("op", "print all")
    levels = dict(re.findall(r"(?m)^(xdivider\.\w+) = ([-+]?\d[\d.eE+-]*)", text))
    if not levels:
        raise MeasureError(f"the divider's operating point printed no inner node; see {Path(where) / 'divider.log'}")
    return {name.split(".", 1)[1]: float(value) for name, value in levels.items()}


def nodesets(state, prefix):
    return [f".nodeset v({prefix}xdivider.{node})={value:.6g}" for node, value in sorted(state.items())]


def trim_step(points, frequency, gain):
    """Next Vctrl for frequency from the (Vctrl, frequency) points so far: a secant step through
    the last two, or a step with the fitted gain while there is one point or their slope is not
    within a factor of 3 of it."""
    if not points:
        raise MeasureError("no free-running frequency to trim from")
    if len(points) > 1:
        (v0, f0), (v1, f1) = points[-2:]
        slope = (f1 - f0) / (v1 - v0) if v1 != v0 else 0.0
        if 0 < slope / gain < 3:
            gain = slope
    voltage, measured = points[-1]
    return voltage + (frequency - measured) / gain


def in_top(levels, prefix="xilcm.", path=TOP):
    """Node levels of a deck that holds the blocks at its top level, renamed for a deck that holds
    the top as one instance: every net but the top's ports and the bench's own goes inside it."""
    ports, _, _ = parse(path)
    keep = set(ports) | BENCH_NETS
    return {name if name.split(".")[0] in keep else prefix + name: level for name, level in levels.items()}


# the logic in a run started in lock is held in reset, with its outputs held at their preloaded
# levels, through the pre-run, which has no reference edges and would trip its watchdog, and
# through the first reference period and a half. The divider starts from no state of its own and
# flags a slip until its first check after a restart, so it restarts on the first rising-edge pulse
# with div_sync held high and clears the flag at the second before the logic samples it.
RESET_OHMS = 500
RESET_AFTER = 1.6 / REFERENCE
CONTROL_HOLD = 2e-9
LOCKED_DUMPED = [*(f"rdata{bit}" for bit in (7, 6, 5, 4)), *(f"addr{bit}" for bit in (3, 2, 1, 0)), "lock",
                 "div_sync"]


def start_in_lock(output, band, vctrl, offset, centre, duration, where, probes, step_after=None, shift=0.0,
                  name="locked", enable_after=1 / REFERENCE, trim=None, detector=None, log=None, follow=(),
                  hold_after=None, state=None, trim_steps=TRIM_STEPS, options=(), logic=None):
    """The whole top on transistors started in lock, run in a session for duration after its first
    reference edge.

    The filter starts at vctrl (C1 and C3 charged), and the detector's nodes at the levels in
    detector when given, all held through the operating point and the pre-run, and the first pulse
    finds the ring offset seconds from the centred point (centre from centring). With trim
    (frequency, gain in Hz/V) the held Vctrl is moved by trim_steps secant steps so that the ring
    free-runs at that frequency in this deck; the detector nodes named in follow move with it. The
    divider restarts on the first rising-edge pulse. pd_en rises enable_after the first edge, so
    that the detector never sees the divider's free count, or is high throughout with
    enable_after None. The loop state is released before the first edge, or hold_after it.
    With state (node levels of the top), the run starts from those levels without an operating
    point. With step_after, the reference's edges from that long after the first edge move by shift
    (positive: later). With logic (the wrapper's preload parameters), the logic drives every control
    and is released from reset RESET_AFTER the first edge; its status and lock outputs go to
    logic.vcd. Writes the probes to NAME.txt in
    where and returns the first edge's time.
    """
    tick = step(output)
    supply = vdd()
    where = Path(where)
    body = supply_source() + top() + tile_load()
    if logic is None:
        body += controls(output, band=band, strength=STRENGTH, pd_en=None)
        enabled = supply if enable_after is None else 0
        body += [f"vpd_en pd_en 0 pwl(0 {enabled} 1 {enabled})"]
    elif enable_after is not None:
        raise MeasureError("the logic enables the detector itself, so a run with the logic takes no enable time")
    body += ["vref ref_source 0 pwl(0 0 1 0)", f"rref ref_source ref_in {SOURCE_OHMS}"]
    driven = {}
    if logic is not None:
        cosim.build(where, logic)
        cosim.stimulus(where / cosim.STIMULUS, cosim.EARLIEST_RELEASE)
        driven = cosim.levels(logic, supply)
        body += ["vrst rst_source 0 pwl(0 0 1 0)", f"rrst rst_source rst_n {RESET_OHMS}",
                 "* logic reset input and lock output, estimates", "clogic_rst_n rst_n 0 5f", "clogic_lock lock 0 5f"]
        body += cosim.lines(supply, sampled=("ref_clk", "div_out", "slip", "rst_n"), bridged=cosim.CONTROLS + ["lock"])
        body += ["* logic outputs held through the operating point and the pre-run", *holds(driven)]
    ring = kick_levels(RATIOS[output]["n"] % 2, "xilcm.")
    filter_nodes = {"xilcm.vctrl": f"{vctrl:.6f}", "xilcm.ipd": f"{vctrl:.6f}"}
    loop_state = dict(filter_nodes)
    for node, level in (detector or {}).items():
        loop_state[f"xilcm.{node}"] = f"{level:.6f}"
    body += ["* ring kick and loop state", *holds({**ring, **loop_state}), f".save {probes}", *options]
    start = f"tran {tick:.4e} {LIMIT:.4e} 0 {tick:.4e}"
    if state is not None:
        levels = {**state, **{node: float(level) for node, level in loop_state.items()}}
        body += [f".ic v({node})={level:.6g}" for node, level in sorted(levels.items())]
        start += " uic"
    with ngspice.Session(deck(f"closed loop at {output} MHz started in lock, transistors", body), where, name) as session:
        session.command(*(cosim.commands() if logic is not None else []),
                        *([] if state is not None else [OPERATING_POINT]), "stop when time > 1e-12", start)
        session.command(*release(ring), "delete all", f"stop when time > {PRE_RUN:.4e}", "resume")
        free = PRE_RUN
        if trim is not None:
            frequency, gain = trim
            points, held, window = [], vctrl, TRIM_MEASURE

            # secant steps on the held Vctrl, the first with the fitted gain
            for _ in range(trim_steps):
                session.command("wrdata free.txt v(xilcm.ring_p) v(xilcm.ring_n)")
                points.append((held, ring_frequency(ring_crossings(where / "free.txt"), free - window)))
                held = trim_step(points, frequency, gain)
                if abs(held - vctrl) > TRIM_MOST:
                    raise MeasureError(f"the ring free-runs at {points[-1][1] / 1e6:.2f} MHz with Vctrl "
                                       f"{points[-1][0]:.4f} V, {held - vctrl:+.3f} V from {frequency / 1e6:.2f} MHz")
                window = TRIM_MEASURE_AGAIN
                free += TUNE_SETTLE + (window if len(points) < trim_steps else 0)
                moved = {node: held for node in filter_nodes}
                moved.update({f"xilcm.{node}": detector[node] + held - vctrl for node in follow})
                session.command(*[f"alter vhold_{hold_name(node)} dc = {level:.6f}" for node, level in moved.items()],
                                "delete all", f"stop when time > {free:.4e}", "resume")
            if log is not None:
                log("free-running at " + ", ".join(f"{f / 1e6:.3f} MHz with Vctrl {v:.4f} V" for v, f in points)
                    + f"; held at {held:.4f} V for {frequency / 1e6:.3f} MHz")
        session.command(*(release(loop_state) if hold_after is None else []),
                        "wrdata free.txt v(xilcm.ring_p) v(xilcm.ring_n)")
        first = loopmeas.first_edge(ring_crossings(where / "free.txt"), free, centre["pulse_delay"] + EDGE / 2,
                                    centre["centred"], offset * output * 1e6, free + 1e-9)
        stop = first + duration
        step_time = None if step_after is None else first + step_after
        source = reference_pwl(first, stop + 1e-9, f"{supply}", REFERENCE, step_time, shift)
        changes = [f"alter @vref[pwl] = [ {source[4:-1]} ]"]
        if enable_after is not None:
            rise = first + enable_after
            changes.append(f"alter @vpd_en[pwl] = [ 0 0 {rise:.12g} 0 {rise + EDGE:.12g} {supply} 1 {supply} ]")
        events = []
        if logic is not None:
            reset = first + RESET_AFTER
            changes.append(f"alter @vrst[pwl] = [ 0 0 {reset:.12g} 0 {reset + EDGE:.12g} {supply} 1 {supply} ]")
            events.append((reset + CONTROL_HOLD, release(driven)))
        if hold_after is not None:
            events.append((first + hold_after, release(loop_state)))
        for when, releases in sorted(events, key=lambda event: event[0]):
            session.command(*changes, "delete all", f"stop when time > {when:.6e}", "resume")
            changes = releases
        session.command(*changes, "delete all", f"stop when time > {stop:.6e}", "resume")
        dump = ["eprvcd " + " ".join(cosim.digital(node) for node in LOCKED_DUMPED) + " > logic.vcd"] if logic else []
        session.command(f"wrdata {name}.txt {probes}", *dump, "rusage all")
    if logic is not None:
        cosim.check((where / f"{name}.log").read_text(), where, name)
    return first
