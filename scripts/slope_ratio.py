#!/usr/bin/env python3
"""Fine to fast code-slope ratio from whole-circuit conversions at 25 and 100 C in both modes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench  # noqa: E402

TEMPERATURES = (25, 100)
CONTROLLERS = {"fast": None, "fine": "convert_fine_top.vvp"}


def main():
    root, header, netlist, folder = bench.corner_files("build/slope")
    body = (root / "benches/convert.sp").read_text()
    decks = {f"{mode}_{temp}c": bench.whole_circuit_deck(body, header, netlist, root, temp=temp, controller=controller)
             for mode, controller in CONTROLLERS.items() for temp in TEMPERATURES}
    logs = bench.run_decks(decks, folder, minutes=90)
    codes = {}
    for name, log in logs.items():
        figures = bench.read_figures(log, ("converted", "raw_code"))
        if figures["converted"] != 1:
            raise bench.BenchError(f"{name} did not convert")
        codes[name] = figures["raw_code"]
        print(f"# {name}: raw code {figures['raw_code']:g}")
    print(f"slope_ratio = {bench.slope_ratio(codes, TEMPERATURES):.5f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "slope")
