#!/usr/bin/env python3
"""Minimax slopes and class thresholds of the calibration, from the model at tt, ss and ff, 1.2 V."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import calibration, model  # noqa: E402

CLASS_CORNERS = {"SS": "slow", "TT": "typical", "FF": "fast"}
CORNERS = ("typical", "slow", "fast", "sf", "fs")
NOMINAL = 1.2
SUPPLIES = (1.08, 1.2, 1.32)
GENERATOR = "scripts/calibration_constants.py from the model's block runs at tt, ss and ff, 1.2 V"
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "model_parameters.json"


def fit(models):
    """Slopes of each class, mode and segment, and the thresholds between the reference codes."""
    slopes = {}
    for process, corner in CLASS_CORNERS.items():
        for mode, number in model.MODE_NUMBERS.items():
            for segment in calibration.SEGMENTS:
                slopes[process, number, segment] = model.minimax_slope(models[corner, NOMINAL], mode, segment)
    references = {process: models[corner, NOMINAL].reference_code() for process, corner in CLASS_CORNERS.items()}
    ss_below, ff_above = calibration.thresholds(references["SS"], references["TT"], references["FF"])
    return model.Calibration(slopes, ss_below, ff_above), references


def report(models, cal):
    print("corner   vdd    class  reference  fast worst C  fine worst C")
    for vdd in SUPPLIES:
        for corner in CORNERS:
            behaviour = models[corner, vdd]
            process = model.process_class(behaviour, cal)
            worst = []
            for mode in model.LAPS:
                found = model.errors(behaviour, mode, cal, process)
                worst.append(max(abs(error) for error in found.values()))
            print(f"{corner:8s} {vdd:4.2f}   {process:5s}  {behaviour.reference_code():9d}  "
                  f"{worst[0]:11.1f}  {worst[1]:12.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/runs/calibration")
    parser.add_argument("--include", default=str(model.INCLUDE))
    args = parser.parse_args()

    runs = model.corner_runs(CORNERS, SUPPLIES, args.out)
    models = {key: model.Model(parameters) for key, parameters in runs.items()}
    cal, references = fit(models)
    print("reference codes: " + ", ".join(f"{process} {code}" for process, code in references.items()))
    print(f"thresholds: SS below {cal.ss_below}, FF above {cal.ff_above}")
    for (process, number, segment), slope in sorted(cal.slopes.items()):
        print(f"slope {process} {'fast fine'.split()[number]} {'below above'.split()[segment]}: {slope}")
    report(models, cal)
    calibration.write_include(args.include, cal.slopes, cal.ss_below, cal.ff_above, GENERATOR)
    print(f"wrote {args.include}")
    model.save_cases(runs, CASES, "scripts/calibration_constants.py, from the block runs of the model in " + args.out)
    print(f"wrote {CASES}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (model.ModelError, ValueError, OSError) as error:
        print(f"calibration_constants: {error}", file=sys.stderr)
        sys.exit(1)
