#!/usr/bin/env python3
"""The controller through the kit's stock OpenROAD flow: route violations, slack at slow and fast, and power."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fundelaythermometer import logic_power  # noqa: E402
from fundelaythermometer.bench import BenchError, run_command  # noqa: E402

FLOW_MINUTES = 60
CORNERS = ("slow", "fast")
PLATFORM_LIB = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "lib"
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# Each corner is timed in an OpenROAD run of its own, because one run with both mixes their clock
# latencies. The derate comes from the design's own constraints.
TIMING_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "CHECK_START"
check_setup -verbose
puts "CHECK_END"
puts "SETUP [sta::worst_slack_cmd max]"
puts "HOLD [sta::worst_slack_cmd min]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
"""


def route_violations(log):
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise BenchError("the detailed route log gives no violation count")
    return int(counts[-1])


def timing(results, corner, folder):
    liberty = PLATFORM_LIB / LIBERTY[corner]
    if not liberty.is_file():
        raise BenchError(f"no {corner} Liberty {liberty}")
    script = folder / f"timing_{corner}.tcl"
    script.write_text(TIMING_SCRIPT.format(odb=results / "6_final.odb", liberty=liberty, sdc=logic_power.SDC,
                                           spef=results / "6_final.spef"))
    output = logic_power.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder,
                             f"timing_{corner}.log", 1200)
    # check_setup prints nothing when every register has a clock, every endpoint a constraint, and no
    # combinational loop or clock problem is found.
    check = re.search(r"^CHECK_START\n(.*?)^CHECK_END$", output, re.MULTILINE | re.DOTALL)
    if not check:
        raise BenchError(f"the {corner} timing run printed no check_setup section")
    if check.group(1).strip():
        raise BenchError(f"check_setup at {corner}: {check.group(1).strip()[:1000]}")
    figures = {}
    for name in ("SETUP", "HOLD"):
        match = re.search(rf"^{name} (\S+)$", output, re.MULTILINE)
        if not match:
            raise BenchError(f"the {corner} timing run printed no {name.lower()} line")
        try:
            figures[name] = float(match.group(1))
        except ValueError:
            raise BenchError(f"unparsed {name.lower()} line at {corner}: {match.group(0)!r}") from None
    # OpenSTA's worst_slack is in seconds.
    return figures["SETUP"] * 1e9, figures["HOLD"] * 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = logic_power.run_flow(folder / "orfs", "finish", FLOW_MINUTES * 60)
    log = folder / "orfs" / "logs" / "ihp-sg13g2" / "controller" / "base" / "5_2_route.log"
    if not log.is_file():
        raise BenchError(f"no detailed route log {log}")
    violations = route_violations(log.read_text())

    # TIMING
    slack = {corner: timing(results, corner, folder) for corner in CORNERS}
    for corner, (setup, hold) in slack.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")

    # POWER
    # The routed netlist runs the workload, and its own wires load the nets.
    power = logic_power.routed_power(results, folder)
    logic_power.print_power(power)
    print(f"gated_tree_pins = {power['tree_pins']}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")
    return 0


if __name__ == "__main__":
    run_command(main, "flow")
