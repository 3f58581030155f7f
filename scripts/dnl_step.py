#!/usr/bin/env python3
"""Bins of the dnl deck at its own step and lap count against a 1 ps gear run, on the drawn blocks."""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import freeze_sweep  # noqa: E402

CODES = 64
STEP_LINE = "tran 20p 40n 0 20p uic"
METHOD_LINE = ".options method=trap"
LAPS_LINE = "let laps = 1"
BIN_PRINT = """let bin_index = 0
while bin_index lt 64
  let bin_width = bins[bin_index] / lsb
  echo "bin $&bin_index $&bin_width"
  let bin_index = bin_index + 1
end
"""
# name: integration method, step, laps
VARIANTS = {
    "gear_1ps_two_laps": ("gear", "1p", 2),
    "trap_20ps_one_lap": ("trap", "20p", 1),
    "trap_20ps_two_laps": ("trap", "20p", 2),
}
REFERENCE = "gear_1ps_two_laps"


class StepError(Exception):
    pass


def variant_deck(text, method, step, laps):
    for line in (STEP_LINE, METHOD_LINE, LAPS_LINE):
        if line not in text:
            raise StepError(f"the dnl run deck has no line {line!r}")
    text = text.replace(STEP_LINE, f"tran {step} 40n 0 {step} uic")
    text = text.replace(METHOD_LINE, f".options method={method}")
    text = text.replace(LAPS_LINE, f"let laps = {laps}")
    end = text.rindex(".endc")
    return text[:end] + BIN_PRINT + text[end:]


def run(folder, name, text, kit):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, PDK=kit))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode:
        raise StepError(f"{name}: ngspice exited with {process.returncode}")
    return log.read_text(), usage.ru_utime + usage.ru_stime


def read_bins(log, name):
    bins = {int(index): float(value) for index, value in re.findall(r"^bin (\d+) (\S+)$", log, re.M)}
    figures = {key: float(value) for key, value in re.findall(r"^(worst_lsb|t_lsb_ps|freeze_errors) = (\S+)$",
                                                               log, re.M)}
    if len(bins) != CODES or "t_lsb_ps" not in figures:
        raise StepError(f"{name}: {len(bins)} bins and no complete figures in its log")
    return [bins[index] for index in range(CODES)], figures


def corner_runs(corner, args, kit):
    folder = Path(args.folder).resolve() / corner["label"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = freeze_sweep.base_run(corner, folder)
    shutil.copy(deck.parent / "cells.spice", folder / "cells.spice")
    shutil.copy(freeze_sweep.kit_folder(kit) / ".spiceinit", folder / ".spiceinit")
    text = deck.read_text()
    return [(corner, name, folder, variant_deck(text, *settings)) for name, settings in VARIANTS.items()]


def main():
    limits = tomllib.loads(freeze_sweep.LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    parser = argparse.ArgumentParser(description="convergence of the dnl deck's step and lap count")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "dnl_step"))
    parser.add_argument("--corner", nargs="+", default=["typical", "fast", "fast,temp=0"],
                        help="lock corners, each perhaps with ,vdd=V or ,temp=C")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()

    jobs = []
    labels = []
    for text in args.corner:
        corner = freeze_sweep.corner_of(text, corners)
        labels.append(corner["label"])
        jobs += corner_runs(corner, args, limits["kit"])
    started = time.time()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        logs = list(pool.map(lambda job: run(job[2], job[1], job[3], limits["kit"]), jobs))

    results = {}
    for (corner, name, _, _), (log, cpu) in zip(jobs, logs):
        bins, figures = read_bins(log, f"{corner['label']} {name}")
        results[corner["label"], name] = (bins, figures, cpu)

    print("corner variant worst_lsb largest_bin_difference_lsb t_lsb_ps lsb_against_reference cpu_s")
    failures = 0
    for label in labels:
        reference, reference_figures, _ = results[label, REFERENCE]
        for name in VARIANTS:
            bins, figures, cpu = results[label, name]
            difference = max(abs(a - b) for a, b in zip(bins, reference))
            stretch = figures["t_lsb_ps"] / reference_figures["t_lsb_ps"] - 1
            print(f"{label} {name} {figures['worst_lsb']:.4f} {difference:.4f} {figures['t_lsb_ps']:.2f} "
                  f"{stretch * 100:+.2f}% {cpu:.0f}")
            if name == "trap_20ps_one_lap" and difference > 0.03:
                failures += 1
    print(f"wall_minutes = {(time.time() - started) / 60:.1f}")
    print(f"one_lap_beyond_0.03_lsb = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StepError, freeze_sweep.SweepError) as error:
        sys.exit(f"dnl step: {error}")
