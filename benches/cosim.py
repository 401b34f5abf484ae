#!/usr/bin/env python3
"""The logic inside an ngspice deck through d_cosim and Icarus: its build, bridges and register port."""

import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from edges import MeasureError

ROOT = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "tb" / "ilcm_cosim_wrapper.sv"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
LIBRARY = "logic.vvp"
STIMULUS = "registers.txt"

REFERENCE = 100e6
BAND_BITS = 6


def bus(name, width):
    return [f"{name}{bit}" for bit in reversed(range(width))]


# the wrapper's two vectors, top bit first, which is the order of d_cosim's nodes
INPUTS = ["ref_clk", "div_out", "rst_n", "slip", *bus("addr", 4), *bus("wdata", 8), "we"]
OUTPUTS = ["en", *bus("band", BAND_BITS), *bus("strength", 3), "inj_en", *bus("ratio", 2), *bus("ipd_code", 2),
           "pd_en", "preset", "div_sync", "clk_en", "lock", *bus("rdata", 8)]
SAMPLED = ("ref_clk", "div_out", "slip")
# rst_n can come from an analog source instead of the register port's file, so that a session can
# move the release with alter once it knows the first reference edge
RESETS = ("rst_n",)
REGISTER_PORT = ["rst_n", *bus("addr", 4), *bus("wdata", 8), "we"]

# outputs that reach the analog top, on nets named as its ports
CONTROLS = [name for name in OUTPUTS if not name.startswith("rdata") and name != "lock"]

# clock to output of the mapped flops with their output buffers, and the buffers' output
# resistance, both estimates. d_cosim and the bridges default to 1 ns, so every delay is set here.
OUTPUT_DELAY = 400e-12
OUTPUT_EDGE = 100e-12
OUTPUT_OHMS = 1000
SAMPLE_DELAY = 10e-12

# XSPICE cuts trtol to 1 for the whole deck when it holds any A device, which would change the
# analog time steps of the loop runs, so the loop's own value is kept
TRTOL = 7

CONTROL, STRENGTH, STATUS = 0, 1, 2
LOAD_CYCLES = 16
NOMINAL, ACQUISITION = 4, 7
STATES = ["START", "SEARCH", "FAILED", "LOAD", "RESTART", "TRACK", "DETECT", "LOCKED", "LOST", "HOLD"]

# messages of d_cosim, the Icarus shim and vvp that ngspice prints without failing the run
FAILURE = re.compile(r"(?im)unable to open input file|mismatched xspice/co-simulator|d_cosim failed|"
                     r"cannot open shared library|icarus shim failed|no entry function|impossible delay|"
                     r"event is in the past|queue overflow|time reversal|output in the past|"
                     r"xspice time is behind|unable to find definition of model|program not runnable|"
                     r"not defined by any module|\$fatal|fatal:")

# d_source dropped a change at 100 ps after an operating point and kept the logic in reset, and
# took one at 300 ps; the register port therefore starts to move 1 ns after time 0
EARLIEST_RELEASE = 1e-9

# a vvp that fails to start can leave d_cosim waiting for ever, so every run has a wall-time limit
TIMEOUT = 900


def run(command, folder, log_name, timeout=TIMEOUT):
    try:
        done = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{Path(str(command[0])).name} ran over {timeout} s in {folder}") from None
    text = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(text)
    return done.returncode, text


def build(folder, parameters=None):
    """Compile the wrapper and the RTL for vvp into the run folder; parameters go to the wrapper."""
    folder = Path(folder)
    if shutil.which("iverilog") is None:
        raise MeasureError("iverilog is not on PATH")
    for path in [WRAPPER, *RTL]:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-Pilcm_cosim_wrapper.{name}={value}" for name, value in sorted((parameters or {}).items())]
    target = folder / LIBRARY
    target.unlink(missing_ok=True)
    code, text = run(["iverilog", "-g2012", "-s", "ilcm_cosim_wrapper", *overrides, "-o", LIBRARY, WRAPPER, *RTL],
                     folder, "iverilog.log")
    if code != 0 or re.search(r"(?im)\berror\b", text) or not target.is_file():
        raise MeasureError(f"iverilog failed; see {folder / 'iverilog.log'}")
    return target


def preload(state, ratio, band, timer=0, restart=False):
    """Wrapper parameters that start the logic in LOAD or LOCKED with the table entry of one ratio,
    timer cycles into the state; restart launches div_sync on the first falling edge."""
    if state not in ("LOAD", "LOCKED"):
        raise MeasureError(f"the logic can be started in LOAD or LOCKED, not {state}")
    if ratio not in range(4) or not 0 <= band < 1 << BAND_BITS:
        raise MeasureError(f"ratio {ratio} or band {band} does not fit the logic")
    if not 0 <= timer < (LOAD_CYCLES if state == "LOAD" else 1 << 12):
        raise MeasureError(f"timer {timer} does not fit {state}")
    return dict(PRELOAD=STATES.index(state), PRELOAD_RATIO=ratio, PRELOAD_BAND=band, PRELOAD_TIMER=timer,
                PRELOAD_RESTART=int(bool(restart)))


def levels(parameters, vdd):
    """Levels of the bridged outputs in the state that preload parameters start the logic in, for
    the bench to hold through the operating point: d_cosim drives every output low until the logic
    has run, OUTPUT_DELAY after the reset's release."""
    state = STATES[parameters["PRELOAD"]]
    ratio, band = parameters["PRELOAD_RATIO"], parameters["PRELOAD_BAND"]
    locked = state == "LOCKED"
    codes = dict(en=1, inj_en=1, preset=int(not locked), pd_en=int(locked), clk_en=int(locked), lock=int(locked),
                 div_sync=parameters["PRELOAD_RESTART"])
    for name, width, value in (("band", BAND_BITS, band), ("strength", 3, NOMINAL if locked else ACQUISITION),
                               ("ratio", 2, ratio), ("ipd_code", 2, ratio)):
        codes.update({bit: (value >> index) & 1 for bit, index in zip(bus(name, width), reversed(range(width)))})
    return {name: vdd * codes[name] for name in CONTROLS + ["lock"]}


def falling_edge(first_edge, cycle):
    """The reference's falling edge in cycle (0 for the first), where a register write is presented
    half a period ahead of the rising edge that samples it."""
    return first_edge + (cycle + 0.5) / REFERENCE


def stimulus(path, release, writes=(), idle=STATUS):
    """The d_source file of the register port: reset released at release, then each write
    (time, address, data) held for one reference period. Between writes addr stays at idle, so
    that rdata follows that register (the status register shows the sequencer's state)."""
    rows, last = [], release
    if release < EARLIEST_RELEASE:
        raise MeasureError(f"the reset must be released {EARLIEST_RELEASE * 1e9:g} ns or more after time 0")
    rows.append((0.0, 0, idle, 0, 0))
    rows.append((release, 1, idle, 0, 0))
    for when, address, data in sorted(writes):
        if not 0 <= address < 16 or not 0 <= data < 256:
            raise MeasureError(f"register write {address}, {data} does not fit the port")
        if when < last + 1 / REFERENCE:
            raise MeasureError(f"register write at {when:g} s is within a period of the release or the last write")
        rows += [(when, 1, address, data, 1), (when + 1 / REFERENCE, 1, idle, 0, 0)]
        last = when
    states = lambda value, width: [f"{(value >> bit) & 1}s" for bit in reversed(range(width))]
    lines = ["* " + " ".join(REGISTER_PORT)]
    for when, reset, address, data, enable in rows:
        lines.append(" ".join([f"{when:.12g}", f"{reset}s", *states(address, 4), *states(data, 8), f"{enable}s"]))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def digital(name):
    return f"logic_{name}"


def lines(vdd, sampled=("ref_clk", "div_out", "slip"), bridged=CONTROLS + ["lock"], library=LIBRARY,
          registers=STIMULUS, delay=OUTPUT_DELAY):
    """Deck lines of the logic: bridges from the named analog nets (ref_clk, div_out or slip not
    sampled is held low, and rst_n not sampled comes from the register port), the register port from
    its d_source file, d_cosim, and a bridge and driver resistance onto a net of the same name for
    each bridged output. The rest stay digital nodes logic_NAME."""
    unknown = (set(sampled) - set(SAMPLED + RESETS)) | (set(bridged) - set(OUTPUTS))
    if unknown:
        raise MeasureError(f"no logic port {', '.join(sorted(unknown))} to bridge")
    held = [name for name in SAMPLED if name not in sampled]
    body = ["* logic through d_cosim"]
    if sampled:
        body += [f"alogic_in [{' '.join(sampled)}] [{' '.join(digital(name) for name in sampled)}] logic_threshold",
                 f".model logic_threshold adc_bridge in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
                 f"rise_delay={SAMPLE_DELAY:g} fall_delay={SAMPLE_DELAY:g}"]
    port = [digital(name) if name not in sampled else digital(f"{name}_unused") for name in REGISTER_PORT]
    body += [f"alogic_port [{' '.join(port)}] logic_registers",
             f'.model logic_registers d_source input_file="{registers}"']
    if held:
        body += [f"alogic_low {digital('low')} logic_low", ".model logic_low d_pulldown load=0"]
    inputs = [digital(name) if name not in held else digital("low") for name in INPUTS]
    body += [f"alogic [{' '.join(inputs)}]", f"+ [{' '.join(digital(name) for name in OUTPUTS)}] logic_core",
             f'.model logic_core d_cosim simulation="ivlng" sim_args=["{library}"] delay={delay:g}']
    if bridged:
        body += [f"alogic_out [{' '.join(digital(name) for name in bridged)}] "
                 f"[{' '.join(f'drive_{name}' for name in bridged)}] logic_driver",
                 f".model logic_driver dac_bridge out_low=0 out_high={vdd:.6g} t_rise={OUTPUT_EDGE:g} "
                 f"t_fall={OUTPUT_EDGE:g}",
                 "* output buffers of the logic, estimate"]
        body += [f"rlogic_{name} drive_{name} {name} {OUTPUT_OHMS}" for name in bridged]
    return body


def commands():
    """Control lines that a deck or session with the logic runs before its transient."""
    return [f"set xtrtol={TRTOL}"]


def check(log, where=".", name="run"):
    if found := FAILURE.search(log):
        raise MeasureError(f"d_cosim: {found.group(0).strip()}; see {Path(where) / (name + '.log')}")


def vcd(path):
    """Changes of the nodes in an eprvcd file: {name: [(time in s, '0', '1', 'x' or 'z'), ...]}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    scale = re.search(r"\$timescale\s+(\d+)\s*(fs|ps|ns|us|s)\s+\$end", text)
    if not scale:
        raise MeasureError(f"{path}: no timescale")
    unit = int(scale.group(1)) * {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "s": 1.0}[scale.group(2)]
    codes = dict((code, name) for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not codes or "$enddefinitions" not in text:
        raise MeasureError(f"{path}: no node definitions")
    changes = {name: [] for name in codes.values()}
    now = None
    for line in text.split("$enddefinitions", 1)[1].splitlines()[1:]:
        line = line.strip()
        if not line or line.startswith("$"):
            continue
        if line.startswith("#"):
            if not line[1:].isdigit():
                raise MeasureError(f"{path}: unreadable time {line}")
            now = int(line[1:]) * unit
            continue
        value, code = line[0].lower(), line[1:]
        if value not in "01xz" or code not in codes:
            raise MeasureError(f"{path}: unreadable change {line}")
        changes[codes[code]].append((0.0 if now is None else now, value))
    return changes


def level(changes, name, when):
    """The value of a node at a time, from vcd changes."""
    if name not in changes:
        raise MeasureError(f"no node {name} in the dump")
    found = "x"
    for moment, value in changes[name]:
        if moment > when:
            break
        found = value
    return found


def edge(changes, name, sense, since=0.0):
    """Time of the first rise or fall of a node from since on, from vcd changes; None if there is none."""
    if name not in changes:
        raise MeasureError(f"no node {name} in the dump")
    if sense not in ("rise", "fall"):
        raise MeasureError(f"an edge is a rise or a fall, not {sense}")
    target, other = ("1", "0") if sense == "rise" else ("0", "1")
    before = "x"
    for moment, value in changes[name]:
        if moment >= since and value == target and before == other:
            return moment
        before = value
    return None


def lock_bit(changes, stop, name=digital("lock")):
    """The lock output at stop, and the time of its last fall before stop if it is low."""
    bit = level(changes, name, stop)
    if bit not in "01":
        raise MeasureError(f"{name} is {bit} at {stop:g} s")
    fell = None
    if bit == "0":
        history = [(moment, value) for moment, value in changes[name] if moment <= stop]
        for (_, before), (moment, value) in zip(history, history[1:]):
            if before == "1" and value == "0":
                fell = moment
    return int(bit), fell


def word(changes, names, when):
    """A bus from its nodes, top bit first, at a time; None while any bit is unknown."""
    bits = [level(changes, name, when) for name in names]
    if any(bit not in "01" for bit in bits):
        return None
    return int("".join(bits), 2)


def states(changes, prefix="logic_", since=0.0):
    """The sequencer's states from the status register's bits 7 to 4: [(time, name), ...], one
    entry at each change from since on. rdata is read only where addr was STATUS at the rising
    edge before, half a period after addr last changed."""
    names = [f"{prefix}rdata{bit}" for bit in (7, 6, 5, 4)]
    address = [f"{prefix}addr{bit}" for bit in (3, 2, 1, 0)]
    moments = sorted({moment for name in names + address for moment, _ in changes.get(name, [])})
    if not moments:
        raise MeasureError("the dump holds no status bits")
    found = []
    for moment in [moment for moment in moments if moment >= since]:
        code = word(changes, names, moment)
        if code is None or word(changes, address, max(moment - 0.5 / REFERENCE, 0.0)) != STATUS:
            continue
        if code >= len(STATES):
            raise MeasureError(f"state code {code} at {moment:g} s is no state")
        if not found or found[-1][1] != STATES[code]:
            found.append((moment, STATES[code]))
    return found


def state_at(changes, when, prefix="logic_"):
    """The sequencer's state at a time, from the status register with addr at STATUS."""
    code = word(changes, [f"{prefix}rdata{bit}" for bit in (7, 6, 5, 4)], when)
    if word(changes, [f"{prefix}addr{bit}" for bit in (3, 2, 1, 0)], when) != STATUS or code is None:
        raise MeasureError(f"the status register is not readable at {when:g} s")
    if code >= len(STATES):
        raise MeasureError(f"state code {code} at {when:g} s is no state")
    return STATES[code]


# the logic alone: reset, calibration at 1200 MHz, a write to 600 MHz with auto-recovery, a slip
FIRST_EDGE = 10e-9
RELEASE = 25e-9
DIVIDED_DELAY = 2.5e-9
SOURCE_OHMS = 50
STANDIN_OHMS = 500
INPUT_LOAD = "5f"
CONTROL_LOAD = "10f"
WRITE_CYCLE = 7300
SLIP_CYCLE = 7800
STOP_CYCLE = 7830
EXPECTED = ["START", "SEARCH", "LOAD", "RESTART", "TRACK", "DETECT", "LOCKED", "LOAD", "RESTART", "TRACK", "DETECT",
            "LOCKED", "LOST", "START"]
PRINTED = ["en", "preset", "inj_en", "pd_en", "div_sync", "clk_en", "lock"]
BRIDGE_CHECKS = [("preset", "fall"), ("pd_en", "rise"), ("lock", "rise")]

# the cost is measured over the first microseconds at the loop runs' largest step
COST_STEP = 20e-12
COST_CYCLES = 200


def pulses(changes, name):
    """(rise, width) of each high pulse of a node; a pulse still high at the end has width None."""
    found, rise = [], None
    for moment, value in changes.get(name, []):
        if value == "1" and rise is None:
            rise = moment
        elif value != "1" and rise is not None:
            found.append((rise, moment - rise))
            rise = None
    if rise is not None:
        found.append((rise, None))
    return found


def alone(vdd, step=None, stop_cycle=STOP_CYCLE, slip_cycle=SLIP_CYCLE, logic=True, checks=True):
    """The deck of the logic alone, with its register port in STIMULUS beside it; without logic,
    only the reference and the stand-ins, for the cost of the logic."""
    period = 1 / REFERENCE
    slip = FIRST_EDGE + slip_cycle * period + 0.3 * period
    stop = FIRST_EDGE + stop_cycle * period
    edge = 100e-12
    body = [f"vdd vdd 0 {vdd:.6g}",
            "* reference through its source resistance",
            f"vref ref_source 0 pulse(0 {vdd:.6g} {FIRST_EDGE:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})",
            f"rref ref_source ref_clk {SOURCE_OHMS}",
            "* divided output and slip flag, stand-ins for the divider in lock",
            f"vdiv div_source 0 pulse(0 {vdd:.6g} {FIRST_EDGE + DIVIDED_DELAY:g} {edge:g} {edge:g} "
            f"{period / 2 - edge:g} {period:g})",
            f"rdiv div_source div_out {STANDIN_OHMS}",
            f"vslip slip_source 0 pwl(0 0 {slip:.12g} 0 {slip + edge:.12g} {vdd:.6g} {slip + period:.12g} {vdd:.6g} "
            f"{slip + period + edge:.12g} 0)",
            f"rslip slip_source slip {STANDIN_OHMS}",
            "* logic inputs, estimates"]
    body += [f"cinput_{name} {name} 0 {INPUT_LOAD}" for name in SAMPLED]
    run_line = f"tran {step:g} {stop:.12g} 0 {step:g}" if step else f"tran 1n {stop:.12g}"
    control = [".control", *commands(), "set num_threads=1", run_line]
    if logic:
        body += lines(vdd)
        body += ["* control inputs of the analog top with their wires, estimates"]
        body += [f"cload_{name} {name} 0 {CONTROL_LOAD}" for name in CONTROLS + ["lock"]]
        dumped = " ".join(digital(name) for name in OUTPUTS + REGISTER_PORT)
        control += [f"eprvcd {dumped} > logic.vcd"]
        if checks:
            control += [f"meas tran {name}_{sense} when v({name})={vdd / 2:.6g} {sense}=1"
                        for name, sense in BRIDGE_CHECKS]
    control += ["rusage all", ".endc"]
    return "\n".join(["* logic alone through d_cosim, reference and divided output stand-in", *body, *control, ".end", ""])


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ngspice(folder, deck, name):
    """Run one deck in batch; returns its log and the CPU seconds of the ngspice process."""
    (folder / f"{name}.sp").write_text(deck)
    before = children_seconds()
    code, log = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    used = children_seconds() - before
    if code != 0:
        raise MeasureError(f"ngspice exit code {code}; see {folder / (name + '.log')}")
    if re.search(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted", log):
        raise MeasureError(f"ngspice failed; see {folder / (name + '.log')}")
    check(log, folder, name)
    return log, used


def measured(log, name, folder):
    found = re.findall(rf"(?m)^{name}\s+=\s+([-+]?\d[\d.eE+-]*)", log)
    if len(found) != 1:
        raise MeasureError(f"measure {name} failed; see {folder / 'alone.log'}")
    return float(found[0])


def sequence(folder, vdd):
    """The logic alone from reset: its states with the outputs on the bridges; False on a wrong sequence."""
    write = falling_edge(FIRST_EDGE, WRITE_CYCLE)
    stimulus(folder / STIMULUS, RELEASE, [(write, CONTROL, 0x04)])
    print(f"logic alone: {STOP_CYCLE / REFERENCE * 1e6:.1f} us in ngspice, reset released at {RELEASE * 1e9:.0f} ns, "
          f"a 600 MHz write at {write * 1e6:.2f} us, a slip at cycle {SLIP_CYCLE}", flush=True)
    log, used = ngspice(folder, alone(vdd), "alone")
    changes = vcd(folder / "logic.vcd")
    found = states(changes)
    for moment, state in found:
        after = moment + 2 / REFERENCE
        outputs = " ".join(f"{name} {level(changes, digital(name), after)}" for name in PRINTED)
        codes = " ".join(f"{name} {word(changes, [digital(bit) for bit in bus(name, width)], after)}"
                         for name, width in (("band", BAND_BITS), ("strength", 3), ("ratio", 2), ("ipd_code", 2)))
        print(f"{moment * 1e6:9.3f} us  {state:8s} {outputs}; {codes}")
    for rise, width in pulses(changes, digital("div_sync")):
        phase = ((rise - FIRST_EDGE) * REFERENCE) % 1
        print(f"div_sync high at {rise * 1e6:.4f} us, {phase:.2f} of a period after the reference's rising edge, "
              + (f"for {width * 1e9:.2f} ns" if width is not None else "still high at the end"))
    print("on the bridges (analog nets at half the supply): " + ", ".join(
        f"{name} {'falls' if sense == 'fall' else 'rises'} at {measured(log, f'{name}_{sense}', folder) * 1e6:.5f} us "
        f"({(measured(log, f'{name}_{sense}', folder) - pulses_edge(changes, name, sense)) * 1e12:.0f} ps after "
        "its digital node)" for name, sense in BRIDGE_CHECKS))
    simulated = STOP_CYCLE / REFERENCE
    print(f"cpu of ngspice: {used:.1f} s for {simulated * 1e6:.1f} us ({used / (simulated * 1e6):.2f} s a us at the "
          "deck's own steps)")
    names = [state for _, state in found]
    if names != EXPECTED:
        print(f"logic alone: expected {' '.join(EXPECTED)}, found {' '.join(names)}", file=sys.stderr)
        return False
    print("logic alone: the expected sequence")
    return True


def pulses_edge(changes, name, sense):
    """Time of the first rise or fall of a digital output."""
    target = "1" if sense == "rise" else "0"
    history = changes.get(digital(name), [])
    for (_, before), (moment, value) in zip(history, history[1:]):
        if value == target and before != target:
            return moment
    raise MeasureError(f"{digital(name)} never {sense}s")


PRELOADED = [("locked", preload("LOCKED", 0, 34, restart=True), 20, 12, ["LOCKED", "LOST", "START"]),
             ("load", preload("LOAD", 3, 9, timer=10), 150, 200, ["LOAD", "RESTART", "TRACK", "DETECT"])]
PRELOAD_RELEASE = 5e-9


def preloaded(folder, vdd):
    """The logic started in LOCKED (600 MHz, a slip after 12 periods) and in LOAD (1200 MHz, ten
    cycles in), as the loop runs would start it; False on a wrong sequence."""
    right = True
    for name, parameters, stop_cycle, slip_cycle, expected in PRELOADED:
        where = folder / name
        build(where, parameters)
        stimulus(where / STIMULUS, PRELOAD_RELEASE)
        log, used = ngspice(where, alone(vdd, None, stop_cycle, slip_cycle, checks=False), "alone")
        changes = vcd(where / "logic.vcd")
        found = states(changes, since=FIRST_EDGE)
        print(f"started in {name}: " + ", ".join(f"{state} at {moment * 1e9:.1f} ns" for moment, state in found)
              + f"; cpu {used:.1f} s")
        for output in ("lock", "preset", "pd_en", "div_sync", "clk_en"):
            history = ", ".join(f"{value} at {moment * 1e9:.2f}" for moment, value in changes[digital(output)])
            print(f"  {output}: {history} ns")
        if [state for _, state in found] != expected:
            print(f"started in {name}: expected {' '.join(expected)}", file=sys.stderr)
            right = False
    return right


def cost(folder, vdd):
    """CPU seconds a simulated microsecond with and without the logic, at the loop runs' largest step."""
    stimulus(folder / STIMULUS, RELEASE)
    simulated = COST_CYCLES / REFERENCE
    _, without = ngspice(folder, alone(vdd, COST_STEP, COST_CYCLES, logic=False), "cost_without")
    _, with_logic = ngspice(folder, alone(vdd, COST_STEP, COST_CYCLES, checks=False), "cost_with")
    scale = 1e-6 / simulated
    print(f"cost at a {COST_STEP * 1e12:.0f} ps step over {simulated * 1e6:.1f} us: {without * scale:.2f} s a us "
          f"without the logic, {with_logic * scale:.2f} with it, so the logic adds {(with_logic - without) * scale:.2f} "
          "CPU s a simulated us")


def main(arguments):
    if not 1 <= len(arguments) <= 2 or (len(arguments) == 2 and arguments[1] not in ("--cost", "--preload")):
        print("usage: cosim.py FOLDER [--cost | --preload]\n"
              "  the logic alone from reset with a 100 MHz reference and a div_out stand-in, its states and\n"
              "  bridged outputs; --cost its CPU a simulated us; --preload started in LOCKED and in LOAD",
              file=sys.stderr)
        return 2
    folder = Path(arguments[0]).resolve()
    vdd = 1.8
    if arguments[1:] == ["--preload"]:
        return 0 if preloaded(folder, vdd) else 1
    print("logic alone: building the logic for vvp", flush=True)
    build(folder)
    if arguments[1:] == ["--cost"]:
        cost(folder, vdd)
        return 0
    return 0 if sequence(folder, vdd) else 1


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"logic alone failed: {error}", file=sys.stderr)
        sys.exit(1)
