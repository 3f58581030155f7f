#!/usr/bin/env python3
"""Supply sensitivity of the fast-mode reading, from figure runs of the sensing ring's lap and the TDC step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench  # noqa: E402

# The reading is about 16 laps over the LSB, so both come from the model's block runs: the lap at a
# 20 ps trapezoidal step (0.12 % above a 2.5 ps gear step) and the LSB over one steady period at 8 ps
# (0.17 to 0.37 % above a 1 ps gear step). The pulse former's offset is left out. The width run and
# the resolution bench's two-period LSB run at 5 ps cost four times as much at every point, and the
# dnl deck's 20 ps step reads the LSB up to 2.4 % long.
STEP_V = 0.06
STEP_C = 5.0
SUPPLY_MIN_V = 1.08
SUPPLY_MAX_V = 1.32


def points(vdd, temp):
    """Supply points clipped to the specified range, so the slow and fast corners take a one-sided step."""
    if not SUPPLY_MIN_V <= vdd <= SUPPLY_MAX_V:
        raise bench.BenchError(f"the corner's supply {vdd} V lies outside {SUPPLY_MIN_V} to {SUPPLY_MAX_V} V")
    low = round(max(SUPPLY_MIN_V, vdd - STEP_V), 4)
    high = round(min(SUPPLY_MAX_V, vdd + STEP_V), 4)
    return {"low": (low, temp), "high": (high, temp),
            "cold": (vdd, temp - STEP_C), "warm": (vdd, temp + STEP_C)}


def main():
    root, header, netlist, folder = bench.corner_files("build/supply")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    lap_body = (root / "benches/model_lap.sp").read_text()
    lsb_body = (root / "benches/model_lsb.sp").read_text()

    runs = points(vdd, temp)
    decks = {}
    for name, (supply, temperature) in runs.items():
        decks[f"lap_{name}"] = bench.whole_circuit_deck(lap_body, header, netlist, root, temperature, supply)
        decks[f"lsb_{name}"] = bench.whole_circuit_deck(lsb_body, header, netlist, root, temperature, supply)
    logs = bench.run_decks(decks, folder, minutes=25)

    ratio = {}
    for name, (supply, temperature) in runs.items():
        lap = bench.read_figures(logs[f"lap_{name}"], ("lap_ns",))["lap_ns"]
        lsb = bench.read_figures(logs[f"lsb_{name}"], ("t_lsb_ps",))["t_lsb_ps"]
        ratio[name] = lap * 1e3 / lsb
        print(f"# {name} ({supply:g} V, {temperature:g} C): lap {lap:.4f} ns, LSB {lsb:.3f} ps, "
              f"LSB per lap {ratio[name]:.3f}")

    supply_span = runs["high"][0] - runs["low"][0]
    temperature_span = runs["warm"][1] - runs["cold"][1]
    print(f"c_per_v = {bench.supply_c_per_v(ratio, supply_span, temperature_span):.3f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "supply")
