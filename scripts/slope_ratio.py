#!/usr/bin/env python3
"""Fine to fast code-slope ratio from whole-circuit conversions at 25 and 100 C in both modes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench, model  # noqa: E402

TEMPERATURES = (25, 100)
CONTROLLERS = {"fast": None, "fine": "convert_fine_top.vvp"}


def main():
    root, header, netlist, folder = bench.corner_files("build/slope")
    body = (root / "benches/convert.sp").read_text()
    decks = {f"{mode}_{temp}c": bench.whole_circuit_deck(body, header, netlist, root, temp=temp, controller=controller)
             for mode, controller in CONTROLLERS.items() for temp in TEMPERATURES}
    decks.update(model.block_decks(header, netlist, TEMPERATURES, TEMPERATURES))
    logs = bench.run_decks(decks, folder, minutes=90)
    behaviour = model.Model(model.parameters_from_logs(model.split_block_logs(logs)))
    codes = bench.converted_codes(logs)
    model_ratio = behaviour.slope_ratio(*TEMPERATURES)
    print(f"slope_ratio = {bench.slope_ratio(codes, TEMPERATURES):.5f}")
    print(f"model_slope_ratio = {model_ratio:.5f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "slope")
