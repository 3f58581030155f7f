#!/usr/bin/env python3
"""Fast-mode temperature step of one LSB from whole-circuit conversions at 15 and 35 C."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench  # noqa: E402

TEMP_LOW, TEMP_HIGH = 15, 35


def main():
    root, header, netlist, folder = bench.corner_files("build/resolution")
    body = (root / "benches/convert.sp").read_text()
    decks = {f"convert_{temp}c": bench.whole_circuit_deck(body, header, netlist, root, temp=temp)
             for temp in (TEMP_LOW, TEMP_HIGH)}
    logs = bench.run_decks(decks, folder, minutes=55)
    runs = bench.converted_codes(logs)
    codes = {temp: runs[f"convert_{temp}c"] for temp in (TEMP_LOW, TEMP_HIGH)}
    print(f"c_per_lsb = {bench.c_per_lsb(TEMP_LOW, codes[TEMP_LOW], TEMP_HIGH, codes[TEMP_HIGH]):.4f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "resolution")
