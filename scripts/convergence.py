#!/usr/bin/env python3
"""Fast conversions at 0, 25 and 100 C with the function runs' step and with a 2.5 ps gear step."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench  # noqa: E402
from fundelaythermometer.decode import decode  # noqa: E402

TEMPERATURES = (0, 25, 100)
CHEAP = "tran 1n 400n 0 5n uic"
STEPS = {"cheap": CHEAP, "fine": "tran 2.5p 400n 0 2.5p uic"}
FIGURES = ("t_conv_ns", "lap_ns", "t_lsb_ps", "count_a", "count_b", "phase")


def main():
    root, header, netlist, folder = bench.corner_files("build/convergence")
    body = (root / "benches/convert_step.sp").read_text()
    if CHEAP not in body:
        raise bench.BenchError("the step line of convert_step.sp is not the one this script replaces")

    decks = {}
    for step, line in STEPS.items():
        for temp in TEMPERATURES:
            decks[f"{step}_{temp}c"] = bench.whole_circuit_deck(body.replace(CHEAP, line), header, netlist,
                                                                root, temp=temp)
    logs = bench.run_decks(decks, folder, minutes=120)

    codes = {}
    corner = os.environ.get("SIGNOFF_CORNER", "")
    for name, log in logs.items():
        figures = bench.read_figures(log, FIGURES)
        code, error = decode(int(figures["phase"]), int(figures["count_a"]), int(figures["count_b"]))
        if error:
            raise bench.BenchError(f"{name}: the core outputs do not decode")
        codes[name] = code
        print(f"# {corner} {name}: code {code}, {figures['t_conv_ns']:.3f} ns, lap {figures['lap_ns']:.4f} ns, "
              f"LSB {figures['t_lsb_ps']:.3f} ps")

    for temp in TEMPERATURES:
        print(f"scale_error_{temp}c_pct = {(codes[f'cheap_{temp}c'] / codes[f'fine_{temp}c'] - 1) * 100:.3f}")

    for temp in (0, 100):
        ratios = {step: codes[f"{step}_{temp}c"] / codes[f"{step}_25c"] for step in STEPS}
        for step in STEPS:
            print(f"{step}_ratio_{temp}c = {ratios[step]:.5f}")
        difference = bench.relative_reading_difference(ratios["cheap"], ratios["fine"], temp - 25)
        print(f"reading_difference_{temp}c = {difference:.3f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "convergence")
