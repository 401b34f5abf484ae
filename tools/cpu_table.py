#!/usr/bin/env python3
"""CPU minutes of each bench of a sign-off run, read from /proc while the run goes on.

    python3 tools/cpu_table.py watch PID TABLE    samples every process under PID until it ends
    python3 tools/cpu_table.py show TABLE         prints the table

A process is charged to the bench whose run folder it works in: the SIGNOFF_DIR of its
environment, or else its working folder. The run folders of a sign-off run lie under
build/signoff/NAME/, as spec/BENCH/CORNER/... for the benches and faults/FAULT/... for the
planted faults. Whatever lies elsewhere is signoff's own work.
"""

import json
import os
import sys
import time
from pathlib import Path

PERIOD = 0.5
TICKS = os.sysconf("SC_CLK_TCK")


def bench_of(path):
    """The bench or fault that a run folder belongs to."""
    parts = Path(path).parts
    for index, part in enumerate(parts[:-1]):
        if part == "spec" and index >= 2 and parts[index - 2] == "signoff":
            return parts[index + 1]
        if part == "faults" and index >= 2 and parts[index - 2] == "signoff":
            return f"fault {parts[index + 1]}"
    return "signoff and tests"


def cpu_seconds(stat):
    """User plus system time of one /proc/PID/stat line, in seconds."""
    fields = stat[stat.rindex(")") + 2:].split()
    if len(fields) < 13:
        raise ValueError(f"short stat line: {stat!r}")
    return (int(fields[11]) + int(fields[12])) / TICKS


def parent_of(stat):
    return int(stat[stat.rindex(")") + 2:].split()[1])


def folder_of(pid):
    try:
        environment = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except OSError:
        environment = []
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry.split(b"=", 1)[1].decode(errors="replace")
    try:
        return os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return ""


def snapshot():
    """Every process, as pid: (parent, cpu seconds)."""
    processes = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        processes[int(entry.name)] = (parent_of(stat), cpu_seconds(stat))
    return processes


def descendants(processes, root):
    children = {}
    for pid, (parent, _) in processes.items():
        children.setdefault(parent, []).append(pid)
    found, stack = [], [root]
    while stack:
        pid = stack.pop()
        for child in children.get(pid, []):
            found.append(child)
            stack.append(child)
    return found


def charge(seen):
    """Seconds by bench from the last reading of every process seen."""
    table = {}
    for bench, seconds in seen.values():
        table[bench] = table.get(bench, 0.0) + seconds
    return table


def watch(root, where):
    seen = {}
    while Path(f"/proc/{root}").exists():
        processes = snapshot()
        for pid in descendants(processes, root):
            key = (pid, processes[pid][0])
            if key not in seen:
                seen[key] = (bench_of(folder_of(pid)), 0.0)
            seen[key] = (seen[key][0], processes[pid][1])
        Path(where).write_text(json.dumps(charge(seen), indent=1, sort_keys=True))
        time.sleep(PERIOD)


def table_lines(table):
    if not table:
        raise ValueError("no process was sampled")
    lines = [f"{'bench':34s} {'CPU min':>8s}"]
    for bench, seconds in sorted(table.items(), key=lambda item: -item[1]):
        lines.append(f"{bench:34s} {seconds / 60:8.1f}")
    lines.append(f"{'all benches and signoff':34s} {sum(table.values()) / 60:8.1f}")
    return lines


def show(where):
    table = json.loads(Path(where).read_text())
    if not isinstance(table, dict) or not all(isinstance(value, (int, float)) for value in table.values()):
        raise ValueError(f"{where} is not a table of seconds by bench")
    print("\n".join(table_lines(table)))


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "watch":
        watch(int(sys.argv[2]), sys.argv[3])
    elif len(sys.argv) == 3 and sys.argv[1] == "show":
        show(sys.argv[2])
    else:
        sys.exit("usage: cpu_table.py watch PID TABLE | show TABLE")
