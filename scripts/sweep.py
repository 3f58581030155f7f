#!/usr/bin/env python3
"""Fast conversions at 0 to 100 C and one reference conversion, as parallel whole-circuit runs."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench, model  # noqa: E402

TEMPERATURES = (0, 25, 50, 75, 100)
MODEL_TEMPERATURES = (0, 25, 100)
FIGURES = ("converted", "raw_code", "t_conv_ns")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--temperatures", type=float, nargs="+", default=TEMPERATURES)
    parser.add_argument("--reference", action=argparse.BooleanOptionalAction, default=True)
    parser.add_argument("--minutes", type=int, default=80)
    parser.add_argument("--figure-prefix", default="")
    parser.add_argument("--model", action=argparse.BooleanOptionalAction, default=True)
    args = parser.parse_args()

    root, header, netlist, folder = bench.corner_files("build/sweep")
    body = (root / "benches/convert.sp").read_text()

    decks = {f"convert_{temp:g}c": bench.whole_circuit_deck(body, header, netlist, root, temp=temp)
             for temp in args.temperatures}
    if args.reference:
        decks["reference_25c"] = bench.whole_circuit_deck(body, header, netlist, root, temp=25,
                                                          controller="convert_ref_top.vvp")
    if args.model:
        decks.update(model.block_decks(header, netlist, MODEL_TEMPERATURES, MODEL_TEMPERATURES))
    logs = bench.run_decks(decks, folder, args.minutes)
    block_logs = model.split_block_logs(logs)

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
    if args.model:
        print(f"{prefix}model_difference_c = {model_difference(block_logs, codes):.3f}")
    return 0


def model_difference(block_logs, codes):
    """Largest difference at 0 and 100 C between the relative readings of the model and the transistors.

    Both sides take the fast slopes of the class that the model picks, and the model's code is not
    quantised, so the transistor codes' own LSB is part of the difference.
    """
    for temp in MODEL_TEMPERATURES:
        if temp not in codes:
            raise bench.BenchError(f"the sweep has no conversion at {temp} C")
    behaviour = model.Model(model.parameters_from_logs(block_logs))
    cal = model.Calibration.from_include()
    process = model.process_class(behaviour, cal)
    reference = model.CALIBRATION_TEMPERATURE
    print(f"# model: class {process} from reference code {behaviour.reference_code()}")
    worst = 0.0
    for temp in MODEL_TEMPERATURES:
        if temp == reference:
            continue
        slope = cal.slopes[process, model.MODE_NUMBERS["fast"], 0 if temp < reference else 1]
        transistor = reference + slope * (codes[temp] / codes[reference] - 1) / 10
        ideal = reference + slope * (behaviour.code("fast", temp) / behaviour.code("fast", reference) - 1) / 10
        print(f"# {temp:g} C: transistors read {transistor:.2f} C, model {ideal:.2f} C")
        worst = max(worst, abs(transistor - ideal))
    return worst


if __name__ == "__main__":
    bench.run_command(main, "sweep")
