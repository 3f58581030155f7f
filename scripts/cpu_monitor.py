#!/usr/bin/env python3
"""CPU time of the simulator and layout tools that run while the monitor runs, summed by bench."""

import argparse
import os
import re
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

# OpenROAD runs as openroad.bin behind its wrapper script.
TOOLS = {"ngspice", "klayout", "klayout.bin", "magic", "netgen", "vvp", "iverilog", "ivl", "yosys", "yosys-abc",
         "openroad", "openroad.bin"}
TICKS = os.sysconf("SC_CLK_TCK")
BENCH_FOLDER = re.compile(r"/build/signoff/([^/]+)/spec/([^/]+)/")
FAULT_FOLDER = re.compile(r"/faults?/")
MODEL_DECK = re.compile(r"ngspice -b (lap|width|lsb)_\S+\.sp")


def read_process(pid):
    """(name, cpu seconds, where) of one process, or None once it has gone."""
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
        command = Path(f"/proc/{pid}/cmdline").read_bytes().replace(b"\0", b" ").decode(errors="replace")
        folder = os.readlink(f"/proc/{pid}/cwd")
    except OSError:
        return None
    name = stat[stat.index("(") + 1:stat.rindex(")")]
    fields = stat[stat.rindex(")") + 2:].split()
    cpu = (int(fields[11]) + int(fields[12])) / TICKS
    return name, cpu, f"{folder}/ {command}"


def bench_of(name, where):
    if FAULT_FOLDER.search(where):
        return "faults"
    match = BENCH_FOLDER.search(where)
    if match:
        configuration, bench = match.groups()
        if configuration != "thermometer":
            return f"{configuration} ({bench})"
        # The sweep's share of the model's block runs has a budget of its own.
        if bench == "sweep" and MODEL_DECK.search(where):
            return "sweep (model block runs)"
        return bench
    return f"other {name}"


def table(seen):
    """Rows of bench, runs and CPU-minutes, largest first, and the total."""
    minutes = defaultdict(float)
    runs = defaultdict(int)
    for name, cpu, where in seen.values():
        bench = bench_of(name, where)
        minutes[bench] += cpu / 60
        if name == "ngspice":
            runs[bench] += 1
    lines = ["| bench | ngspice runs | CPU-minutes |", "|---|---|---|"]
    for bench in sorted(minutes, key=minutes.get, reverse=True):
        lines.append(f"| {bench} | {runs[bench]} | {minutes[bench]:.1f} |")
    lines.append(f"| total | {sum(runs.values())} | {sum(minutes.values()):.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("report", help="Markdown table written when the monitor is stopped")
    parser.add_argument("--interval", type=float, default=0.5)
    args = parser.parse_args()

    seen = {}
    running = True

    def stop(*_):
        nonlocal running
        running = False

    signal.signal(signal.SIGTERM, stop)
    signal.signal(signal.SIGINT, stop)
    while running:
        for entry in os.scandir("/proc"):
            if entry.name.isdigit():
                process = read_process(int(entry.name))
                if process and process[0] in TOOLS:
                    seen[(int(entry.name), process[2])] = process
        time.sleep(args.interval)

    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(table(seen) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
