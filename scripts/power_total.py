#!/usr/bin/env python3
"""Average power at 50 kS/s: the core and its clk pin from the power deck, plus the routed controller."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench  # noqa: E402

PERIOD_S = 20e-6
CONTROLLER_POWER = Path("build/logic/power_uw.txt")  # written by make logic from the routed netlist


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    figures = bench.read_figures((folder / "run.log").read_text(),
                                 ("charge_pc", "idle_na", "window_ns", "clock_charge_pc", "clock_idle_na"))
    window_s = figures["window_ns"] * 1e-9
    core_uw = bench.average_power_uw(vdd, figures["charge_pc"] * 1e-12, figures["idle_na"] * 1e-9,
                                     window_s, PERIOD_S, 0.0)
    clock_uw = bench.average_power_uw(vdd, figures["clock_charge_pc"] * 1e-12, figures["clock_idle_na"] * 1e-9,
                                      window_s, PERIOD_S, 0.0)
    print(f"core_uw = {core_uw:.4f}")
    print(f"clock_uw = {clock_uw:.4f}")

    # The controller's share comes from its routed netlist, so a missing flow stops the bench.
    if not CONTROLLER_POWER.exists():
        raise bench.BenchError(f"no controller power at {CONTROLLER_POWER}, so the total can't be formed")
    controller_uw = float(CONTROLLER_POWER.read_text().split()[0])
    total_uw = core_uw + clock_uw + controller_uw
    print(f"controller_uw = {controller_uw:.4f}")
    print(f"average_uw = {total_uw:.4f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "power")
