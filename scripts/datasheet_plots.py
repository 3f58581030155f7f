#!/usr/bin/env python3
import argparse
import io
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
import calibration_constants  # noqa: E402
from fundelaythermometer import bench, model  # noqa: E402

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
COLORS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
SUPPLY_STYLES = {1.2: ("-", 1.6), 1.08: ("--", 0.9), 1.32: (":", 1.1)}
TEMPERATURES = model.LAP_TEMPERATURES
FIGURE_SIZE = (6.4, 4.0)     # inches at DPI, so 640 x 400 pixels
DPI = 100
CODES_PER_LAP = 64

TITLE = re.compile(r"^\* run at (tt|ss|ff|sf|fs), ([0-9.]+) V, (-?[0-9.]+) C\b")
TEMP_LINE = re.compile(r"^\.temp\s+(-?[0-9.]+)\s*$", re.MULTILINE)
VDD_LINE = re.compile(r"^\.param\s+vdd=([0-9.]+)\s*$", re.MULTILINE)
EXTRACTED = re.compile(r"^\* (\S+), extracted by Magic\s*$", re.MULTILINE)
CORNER_FOLDER = re.compile(r"^([a-z]+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)$")
SAMPLE_FOLDER = re.compile(r"^([a-z]+)_sample_([0-9]+)$")
STOPPED = ("Timestep too small", "simulation(s) aborted")


class PlotError(RuntimeError):
    pass


# RUN FOLDERS
@dataclass(frozen=True)
class Run:
    folder: Path
    corner: str                  # name in the lock, e.g. fast
    process: str                 # tt, ss, ff, sf or fs
    vdd: float
    temp: float
    figures: dict
    stopped: str                 # why no code was read, or empty
    extracted: tuple             # blocks that the run took from their layout


def read_figures(text, folder):
    found = {}
    for line in text.splitlines():
        match = bench.FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise PlotError(f"{folder}: unreadable figure line {line.strip()!r}") from error
    return found


def read_run(folder, corners, figure):
    """One run folder of signoff sim; a folder whose corner or log cannot be read is an error.

    A run that printed no figure is kept, with the line of run.log that says why ngspice stopped.
    """
    folder = Path(folder)
    corner = folder.name.split("_", 1)[0]
    if corner not in corners:
        raise PlotError(f"{folder}: unknown corner {corner!r} in the folder name")
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text()
        cells = (folder / "cells.spice").read_text()
    except OSError as error:
        raise PlotError(f"{folder}: {error.strerror}: {Path(error.filename).name}") from error

    title = TITLE.match(deck)
    temp_line = TEMP_LINE.search(deck)
    vdd_line = VDD_LINE.search(deck)
    if not title or not temp_line or not vdd_line:
        raise PlotError(f"{folder}: run.sp names no process, supply or temperature")
    process, vdd, temp = title.group(1), float(title.group(2)), float(title.group(3))
    if (float(vdd_line.group(1)), float(temp_line.group(1))) != (vdd, temp):
        raise PlotError(f"{folder}: the title of run.sp disagrees with its .temp or .param vdd")
    if process != corners[corner]:
        raise PlotError(f"{folder}: corner {corner} is {corners[corner]}, but run.sp runs {process}")
    named = CORNER_FOLDER.match(folder.name)
    if named and (float(named.group(2)), float(named.group(3))) != (temp, vdd):
        raise PlotError(f"{folder}: the folder name disagrees with run.sp")

    figures = read_figures(log, folder)
    stopped = ""
    if figure not in figures:
        reasons = [line.strip() for line in log.splitlines() if any(word in line for word in STOPPED)]
        if not reasons:
            raise PlotError(f"{folder}: run.log holds no {figure} and no reason for a stop")
        stopped = reasons[0]
    return Run(folder, corner, process, vdd, temp, figures, stopped, tuple(sorted(EXTRACTED.findall(cells))))


def lock_corners():
    """{corner name: process} of the lock."""
    with open(model.LIMITS, "rb") as handle:
        return {corner["name"]: corner["process"] for corner in tomllib.load(handle)["corner"]}


def limit(row):
    with open(model.LIMITS, "rb") as handle:
        for spec in tomllib.load(handle)["spec"]:
            if spec["name"] == row:
                return float(spec["max"])
    raise PlotError(f"no row {row} in {model.LIMITS.name}")


def corner_codes(folder, corners):
    """{(process, vdd, temp): code} of the fast corner runs, and [(run, reason)] of those without one."""
    folders = sorted(path for path in Path(folder).iterdir() if path.is_dir()) if Path(folder).is_dir() else []
    if not folders:
        raise PlotError(f"no run folders in {folder}")
    runs = [read_run(path, corners, "raw_code") for path in folders]

    codes, missing = {}, []
    for run in runs:
        key = (run.process, run.vdd, run.temp)
        if run.stopped:
            missing.append((run, run.stopped))
        elif run.figures.get("converted") != 1 or run.figures.get("done_in_order") != 1:
            missing.append((run, f"converted = {run.figures.get('converted')}, "
                                 f"done_in_order = {run.figures.get('done_in_order')}"))
        else:
            codes[key] = int(run.figures["raw_code"])

    have = {(run.process, run.vdd, run.temp) for run in runs}
    absent = [key for key in grid() if key not in have]
    if absent:
        raise PlotError(f"{folder} has no run at " + ", ".join(point_name(*key) for key in absent))
    return codes, missing, runs


def grid():
    return [(process, vdd, float(temp)) for process in PROCESSES for vdd in calibration_constants.SUPPLIES
            for temp in TEMPERATURES]


def point_name(process, vdd, temp):
    return f"{process} {vdd:g} V {temp:g} C"


def read_dnl(path, corners):
    run = read_run(path, corners, "worst_lsb")
    if run.stopped:
        raise PlotError(f"{path}: no worst_lsb in run.log ({run.stopped})")
    try:
        bins = numpy.array((path / "dnl_bins.txt").read_text().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: dnl_bins.txt unreadable ({error})") from error
    if len(bins) != CODES_PER_LAP or min(bins) <= 0:
        raise PlotError(f"{path}: dnl_bins.txt holds {len(bins)} widths, not {CODES_PER_LAP} positive ones")
    dnl = bins / bins.mean() - 1

    # ngspice writes the widths to six digits, so the worst bin agrees to about 1e-5 LSB.
    if abs(max(abs(dnl)) - run.figures["worst_lsb"]) > 1e-4:
        raise PlotError(f"{path}: worst bin {max(abs(dnl)):.5f} LSB from dnl_bins.txt, "
                        f"{run.figures['worst_lsb']:.5f} in run.log")
    return run, dnl


def dnl_samples(folder, corners):
    """DNL of each code in LSB: {sample: DNL} of the mismatch runs, and that of the run without mismatch."""
    folder = Path(folder)
    folders = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    samples, nominal, runs = {}, None, []
    for path in folders:
        run, dnl = read_dnl(path, corners)
        runs.append(run)
        named = SAMPLE_FOLDER.match(path.name)
        if named:
            samples[int(named.group(2))] = dnl
        elif path.name in corners:
            nominal = dnl
        else:
            raise PlotError(f"{path}: neither a corner nor a sample")
    if not samples:
        raise PlotError(f"no mismatch samples in {folder}")
    return samples, nominal, runs


def design_kind(runs):
    blocks = {run.extracted for run in runs}
    if len(blocks) != 1:
        raise PlotError("the runs do not all take the same blocks from layout")
    extracted = blocks.pop()
    return f"extracted ({', '.join(extracted)})" if extracted else "schematic"


# MODEL
def model_errors(cases):
    """{(corner, vdd, mode): errors from 0 to 100 C} after the 25 C calibration, as calibration_constants reports them."""
    models = {key: model.Model(parameters) for key, parameters in model.load_cases(cases).items()}
    cal, _ = calibration_constants.fit(models)
    if cal != model.Calibration.from_include():
        raise PlotError(f"the fit of {Path(cases).name} is not the calibration in {model.INCLUDE.name}")
    found = {}
    for corner in calibration_constants.CORNERS:
        for vdd in calibration_constants.SUPPLIES:
            behaviour = models[corner, round(vdd, 3)]
            process = model.process_class(behaviour, cal)
            for mode in model.LAPS:
                errors = model.errors(behaviour, mode, cal, process)
                found[corner, vdd, mode] = numpy.array([errors[temp] for temp in model.READING_TEMPERATURES])
    return found


# PLOTS
def new_figure(columns=1):
    figure, axes = pyplot.subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI, sharey=True, squeeze=False)
    return figure, axes[0]


def save(figure, path):
    # A palette of 64 colours keeps each picture near a quarter of the size of matplotlib's own PNG.
    figure.tight_layout()
    picture = io.BytesIO()
    figure.savefig(picture, format="png", dpi=DPI)
    pyplot.close(figure)
    picture.seek(0)
    Image.open(picture).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT).save(path, optimize=True)


def plot_codes(codes, missing, path, source):
    figure, (axes,) = new_figure()
    for process in PROCESSES:
        for vdd, (style, width) in SUPPLY_STYLES.items():
            # A missing point breaks the line, so nothing is drawn across it.
            values = [codes.get((process, vdd, float(temp)), numpy.nan) for temp in TEMPERATURES]
            axes.plot(TEMPERATURES, values, style, linewidth=width, color=COLORS[process],
                      marker="o" if vdd == 1.2 else None, markersize=3)
    if missing:
        gaps = "; ".join(f"{point_name(run.process, run.vdd, run.temp)}" for run, _ in missing)
        axes.text(0.98, 0.03, f"left out, no code: {gaps}", transform=axes.transAxes, ha="right", fontsize=7)
    handles = [Line2D([], [], color=COLORS[process], marker="o", markersize=3, label=process) for process in PROCESSES]
    handles += [Line2D([], [], color="gray", linestyle=style, linewidth=width, label=f"{vdd:g} V")
                for vdd, (style, width) in sorted(SUPPLY_STYLES.items())]
    axes.legend(handles=handles, fontsize=7, ncol=2, loc="upper left")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("fast raw code (LSB)")
    axes.set_xticks(TEMPERATURES)
    axes.grid(alpha=0.3)
    axes.set_title(f"Fast raw code at five corners ({source})", fontsize=9)
    save(figure, path)


def plot_errors(errors, corners, panels, path, title, bound):
    """panels: [(panel title, vdd, {mode: line style})]"""
    figure, axes_row = new_figure(len(panels))
    temps = numpy.array(model.READING_TEMPERATURES)
    for axes, (panel, vdd, modes) in zip(axes_row, panels):
        for corner in calibration_constants.CORNERS:
            for mode, style in modes.items():
                axes.plot(temps, errors[corner, vdd, mode], style, color=COLORS[corners[corner]], linewidth=1.0)
        for sign in (1, -1):
            axes.axhline(sign * bound, color="tab:red", linestyle="-.", linewidth=1.0)
        axes.set_title(panel, fontsize=8)
        axes.set_xlabel("temperature (C)")
        axes.set_xlim(0, 100)
        axes.grid(alpha=0.3)
    axes_row[0].set_ylabel("error after calibration at 25 C (C)")

    handles = [Line2D([], [], color=COLORS[corners[corner]], label=corners[corner])
               for corner in calibration_constants.CORNERS]
    modes = panels[0][2]
    if len(modes) > 1:
        handles += [Line2D([], [], color="gray", linestyle=style, label=f"{mode} mode") for mode, style in modes.items()]
    handles.append(Line2D([], [], color="tab:red", linestyle="-.", label=f"limit {bound:g} C (row at 1.2 V)"))
    axes_row[-1].legend(handles=handles, fontsize=7, loc="best")
    figure.suptitle(title, fontsize=9)
    save(figure, path)


def plot_dnl(samples, nominal, path, bound, source):
    figure, (axes,) = new_figure()
    codes = numpy.arange(CODES_PER_LAP)
    for number, (sample, dnl) in enumerate(sorted(samples.items())):
        axes.plot(codes, dnl, color="tab:blue", linewidth=0.5, alpha=0.5,
                  label=f"{len(samples)} mismatch samples" if number == 0 else None)
    if nominal is not None:
        axes.plot(codes, nominal, color="black", linewidth=1.2, label="no mismatch")
    for sign in (1, -1):
        axes.axhline(sign * bound, color="tab:red", linestyle="-.", linewidth=1.0,
                     label=f"limit {bound:g} LSB" if sign > 0 else None)
    axes.set_xlabel("TDC code")
    axes.set_ylabel("DNL (LSB)")
    axes.set_xlim(0, CODES_PER_LAP - 1)
    axes.set_ylim(-1.2 * bound, 1.2 * bound)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"TDC DNL at tt, 1.2 V, 25 C ({source})", fontsize=9)
    save(figure, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="build/runs/corners/spec/convert")
    parser.add_argument("--dnl", default="build/runs/dnl_plot/spec/dnl")
    parser.add_argument("--cases", default=str(calibration_constants.CASES))
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args()

    corners = lock_corners()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    # CORNER RUNS
    codes, missing, runs = corner_codes(args.corners, corners)
    kind = design_kind(runs)
    plot_codes(codes, missing, out / "code_vs_temperature.png", f"make corners MODE=fast, {kind}")
    print(f"code_vs_temperature.png: make corners MODE=fast, {len(codes)} of {len(runs)} runs in {args.corners}, "
          f"{kind}; codes {min(codes.values())} to {max(codes.values())}")
    for run, reason in missing:
        print(f"  left out {point_name(run.process, run.vdd, run.temp)}: {reason} ({run.folder.name})")

    # MODEL
    errors = model_errors(args.cases)
    bound = limit("calibrated_error")
    recorded = json.loads(Path(args.cases).read_text())["generated_by"]
    source = f"model, block runs in {Path(args.cases).name} ({recorded})"
    plot_errors(errors, corners, [("fast mode, 1.2 V", 1.2, {"fast": "-"}), ("fine mode, 1.2 V", 1.2, {"fine": "-"})],
                out / "calibrated_error.png", "Error after the 25 C calibration (model)", bound)
    worst = {mode: max(abs(errors[corner, 1.2, mode]).max() for corner in calibration_constants.CORNERS)
             for mode in model.LAPS}
    print(f"calibrated_error.png: {source}, 1.2 V; worst {worst['fast']:.1f} C fast, {worst['fine']:.1f} C fine")

    supplies = [vdd for vdd in calibration_constants.SUPPLIES if vdd != calibration_constants.NOMINAL]
    plot_errors(errors, corners, [(f"{vdd:g} V", vdd, {"fast": "-", "fine": "--"}) for vdd in supplies],
                out / "supply_error.png", "Error after the 25 C calibration away from 1.2 V (model)", bound)
    for vdd in supplies:
        worst = {mode: max(abs(errors[corner, vdd, mode]).max() for corner in calibration_constants.CORNERS)
                 for mode in model.LAPS}
        print(f"supply_error.png: {source}, {vdd:g} V; worst {worst['fast']:.1f} C fast, {worst['fine']:.1f} C fine")

    # DNL RUNS
    samples, nominal, runs = dnl_samples(args.dnl, corners)
    bound = limit("tdc_dnl")
    kind = design_kind(runs)
    plot_dnl(samples, nominal, out / "tdc_dnl.png", bound, f"make dnl_record, {kind}")
    worst = max(abs(dnl).max() for dnl in samples.values())
    print(f"tdc_dnl.png: make dnl_record, {len(samples)} mismatch samples in {args.dnl}, {kind}; "
          f"worst {worst:.3f} LSB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, model.ModelError, OSError, ValueError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
