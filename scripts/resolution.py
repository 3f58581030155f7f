#!/usr/bin/env python3
"""Fast-mode temperature step of one LSB, from figure runs of W and the TDC step 10 C either side of the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench  # noqa: E402

# Two whole conversions would carry the 7 % stretch of the truncation-controlled step into the LSB, while
# figure runs of W (10 ps step) and the LSB (5 ps step) lie within 0.4 % of converged runs. The code is
# straight across 15 to 35 C (1462.5, 1496.5 and 1530.9 at typical, 34.05 and 34.36 LSB a step), so the
# central difference needs no run at the corner's own temperature.
SPAN_C = 10.0


def temperatures(temp):
    return (temp - SPAN_C, temp + SPAN_C)


def main():
    root, header, netlist, folder = bench.corner_files("build/resolution")
    width_body = (root / "benches/pulse_width.sp").read_text()
    lsb_body = (root / "benches/tdc_lsb.sp").read_text()

    points = temperatures(float(os.environ["SIGNOFF_TEMP"]))
    decks = {}
    for temp in points:
        decks[f"width_{temp:g}c"] = bench.whole_circuit_deck(width_body, header, netlist, root, temp=temp)
        decks[f"lsb_{temp:g}c"] = bench.whole_circuit_deck(lsb_body, header, netlist, root, temp=temp)
    logs = bench.run_decks(decks, folder, minutes=20)

    codes = {}
    for temp in points:
        width = bench.read_figures(logs[f"width_{temp:g}c"], ("w_ns",))["w_ns"]
        lsb = bench.read_figures(logs[f"lsb_{temp:g}c"], ("t_lsb_ps",))["t_lsb_ps"]
        codes[temp] = bench.ideal_code(width, lsb)
        print(f"# {temp:g} C: W {width:.4f} ns, LSB {lsb:.3f} ps, code {codes[temp]:.2f}")

    low, high = points
    print(f"c_per_lsb = {bench.c_per_lsb(low, codes[low], high, codes[high]):.4f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "resolution")
