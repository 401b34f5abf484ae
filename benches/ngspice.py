"""ngspice runs for the command benches, at the corner that signoff names."""

import os
import re
import subprocess
from pathlib import Path

from edges import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"singular matrix|no such vector|unable to open|too (few|many) parameters for subcircuit|"
                     r"unknown subckt|could not find|undefined parameter|no such command|interrupted due to error|"
                     r"is not a valid .* line, ignored|is not available or has zero length")

# CPU seconds of every closed session, by folder and name
USAGE = []


def workers():
    """ngspice runs that a bench may start at once: one, unless ILCM_BENCH_WORKERS says more.

    The sign-off runs benches side by side on every core, so a bench that starts runs of its own
    in parallel would take more cores than the machine has; interactive runs set more.
    """
    text = os.environ.get("ILCM_BENCH_WORKERS", "1")
    if not text.isdigit() or int(text) < 1:
        raise MeasureError(f"ILCM_BENCH_WORKERS is {text!r}, not a whole number of runs")
    return int(text)


def netlist_of(cell):
    """Whether signoff handed a cell's extracted layout or its schematic."""
    _, _, netlist = corner()
    lines = netlist.read_text().splitlines()
    return "extracted layout" if any(line.startswith(f"* {cell}, extracted") for line in lines) else "schematic"


def corner():
    """The corner's name, and the files that signoff gives: the model header and the cells."""
    try:
        return os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set: run the bench through signoff") from None


def folder(name):
    """A fresh folder for one run, inside the bench's run folder."""
    base = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    return path


def standard_cells():
    return Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def deck(title, body, extra_includes=()):
    """A whole deck: the corner's header and cells, then the bench's body."""
    _, header, netlist = corner()
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in extra_includes]
    return "\n".join(lines + [body.strip(), ".end", ""])


def check(log, where, name):
    if found := FAILURE.search(log):
        raise MeasureError(f"ngspice: {found.group(0).strip()}; see {Path(where) / (name + '.log')}")


def run(text, where, name="run"):
    """Run one deck in its own folder and return the log. Any ngspice failure raises."""
    where = Path(where)
    where.mkdir(parents=True, exist_ok=True)
    source = where / f"{name}.sp"
    source.write_text(text)
    done = subprocess.run(["ngspice", "-b", source.name], cwd=where, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise MeasureError(f"ngspice exit code {done.returncode}; see {where / (name + '.log')}")
    check(log, where, name)
    return log


class Session:
    """One ngspice process in pipe mode, driven command by command: a transient can be stopped,
    read, altered and resumed without a new setup, which costs about 15 ms a transistor.

    Every answer is checked as a batch log is, and the whole dialogue is kept in NAME.log.
    """

    def __init__(self, text, where, name="session"):
        self.where, self.name = Path(where), name
        self.where.mkdir(parents=True, exist_ok=True)
        (self.where / f"{name}.sp").write_text(text)
        self.log = open(self.where / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.where, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        self.used = None
        try:
            self.command(f"source {name}.sp")
        except MeasureError:
            self.close()
            raise

    def command(self, *lines):
        """Send lines and return what ngspice printed until they were done."""
        self.count += 1
        marker = f"done-{self.count}"
        try:
            self.process.stdin.write("\n".join(lines + (f"echo {marker}",)) + "\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise MeasureError(f"ngspice has stopped; see {self.where / (self.name + '.log')}") from None
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(answer))
                self.log.flush()
                raise MeasureError(f"ngspice ended during {lines[0]!r}; see {self.where / (self.name + '.log')}")
            if line.strip() == marker:
                break
            answer.append(line)
        text = "".join(answer)
        self.log.write(text)
        self.log.flush()
        check(text, self.where, self.name)
        return text

    def value(self, expression):
        """One number that ngspice prints for an expression."""
        text = self.command(f"print {expression}")
        found = re.findall(r"(?m)^\S.*?=\s*([-+]?\d[\d.eE+-]*)\s*$", text)
        if not found:
            raise MeasureError(f"ngspice printed no value for {expression}: {text.strip()[-200:]}")
        return float(found[-1])

    def measures(self, lines):
        """Run .meas lines (NAME ... each) and return their values by name; a failed one raises."""
        text = self.command(*lines)
        values = {name.lower(): float(value) for name, value in
                  re.findall(r"(?m)^(\w+)\s+=\s+([-+]?\d[\d.eE+-]*)", text)}
        names = [line.split()[2].lower() for line in lines]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"measure {', '.join(missing)} failed; see {self.where / (self.name + '.log')}")
        return {name: values[name] for name in names}

    def seconds(self):
        """CPU seconds, user and system, that the ngspice process has used so far."""
        try:
            fields = Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            raise MeasureError(f"no CPU time for ngspice process {self.process.pid}") from None
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self):
        if self.process.poll() is None:
            try:
                self.used = self.seconds()
                USAGE.append((str(self.where / self.name), self.used))
            except MeasureError:
                pass
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except OSError:
                pass
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()


def measures(log):
    """The values of .meas lines in a log, by name; a failed measure is left out."""
    values = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+([-+]?\d[\d.eE+-]*)", log):
        values[name.lower()] = float(value)
    return values
