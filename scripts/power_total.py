#!/usr/bin/env python3
"""Average power at 50 kS/s: the core and its clk pin from the power deck, plus the routed controller."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench, logic_power  # noqa: E402

PERIOD_S = 20e-6
FLOW_MINUTES = 60


def controller_power(folder):
    """The routed controller from the kit's stock flow, run here, on the same 50 kS/s workload."""
    results = logic_power.run_flow(folder / "orfs", "finish", FLOW_MINUTES * 60)
    return logic_power.routed_power(results, folder)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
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

    # The controller's Liberty is the kit's typical one (1.2 V, 25 C), the corner of the power row.
    if abs(vdd - 1.2) > 1e-6:
        raise bench.BenchError(f"the controller's power is computed at 1.2 V only, not at {vdd} V")
    power = controller_power(folder)
    logic_power.print_power(power)
    print(f"average_uw = {core_uw + clock_uw + power['gated']['total_uw']:.4f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "power")
