#!/usr/bin/env python3
"""Fast conversions at 0 to 100 C and one reference conversion, as parallel whole-circuit runs."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench  # noqa: E402

TEMPERATURES = (0, 25, 50, 75, 100)
FIGURES = ("converted", "raw_code", "t_conv_ns")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temperatures", type=float, nargs="+", default=TEMPERATURES)
    parser.add_argument("--reference", action=argparse.BooleanOptionalAction, default=True)
    parser.add_argument("--minutes", type=int, default=80)
    parser.add_argument("--figure-prefix", default="")
    args = parser.parse_args()

    root, header, netlist, folder = bench.corner_files("build/sweep")
    body = (root / "benches/convert.sp").read_text()

    decks = {f"convert_{temp:g}c": bench.whole_circuit_deck(body, header, netlist, root, temp=temp)
             for temp in args.temperatures}
    if args.reference:
        decks["reference_25c"] = bench.whole_circuit_deck(body, header, netlist, root, temp=25,
                                                          controller="convert_ref_top.vvp")
    logs = bench.run_decks(decks, folder, args.minutes)

    results = {name: bench.read_figures(log, FIGURES) for name, log in logs.items()}
    codes = {temp: results[f"convert_{temp:g}c"]["raw_code"] for temp in args.temperatures}
    for temp in args.temperatures:
        figures = results[f"convert_{temp:g}c"]
        print(f"# {temp:g} C: converted {figures['converted']:g}, raw code {figures['raw_code']:g}, "
              f"{figures['t_conv_ns']:.1f} ns")

    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"# CPU time of the {len(decks)} ngspice runs: {cpu_s / 60:.1f} minutes")

    prefix = args.figure_prefix
    print(f"{prefix}converted = {sum(results[f'convert_{temp:g}c']['converted'] for temp in args.temperatures):g}")
    if len(args.temperatures) > 1:
        print(f"{prefix}rise_min_lsb = {bench.rise_min_lsb(codes):g}")
    print(f"{prefix}t_conv_max_ns = {max(results[f'convert_{temp:g}c']['t_conv_ns'] for temp in args.temperatures):.3f}")
    if args.reference:
        reference = results["reference_25c"]
        print(f"{prefix}reference_converted = {reference['converted']:g}")
        print(f"{prefix}reference_code = {reference['raw_code']:g}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "sweep")
