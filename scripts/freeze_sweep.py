#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dnl.sp"
LIMITS = ROOT / "signoff" / "thermometer.limits.toml"
CONFIG = ROOT / "signoff" / "thermometer.toml"
CELLS = 32
CODES = 64
DRAW_LINE = ".param freeze_draw = aunif(0.5, 0.5)"


class SweepError(Exception):
    pass


# FREEZE ARITHMETIC
def predicted_state(cell, crossings, fall):
    """Reset state (p high in odd cells) flipped once for every crossing before the cell's own enable fall."""
    before = sum(1 for t in crossings if t < fall)
    return (cell + before) % 2


def in_band(last, fall, band_early, band_late):
    return fall - band_early < last < fall + band_late


def check_word(cells, rail, band_early, band_late, full_swing):
    """Errors of one latched word, as the dnl deck counts them, and the cells left out."""
    swing = [abs(cell["p_strobe"] - cell["n_strobe"]) for cell in cells]
    banded = [in_band(cell["last"], cell["fall"], band_early, band_late) for cell in cells]
    crossed = [index for index, cell in enumerate(cells) if cell["last"] < cell["fall"] - band_early]
    if not crossed:
        return len(cells), list(range(len(cells)))
    edge = max(crossed, key=lambda index: cells[index]["last"])
    errors = int(swing[edge] < full_swing * rail)
    skipped = []
    for index, cell in enumerate(cells):
        after_edge = (index - edge) % CELLS
        if banded[index] or (after_edge <= 2 and swing[index] < full_swing * rail):
            skipped.append(index)
            errors += after_edge > 2
        elif int(cell["q"] > rail / 2) != predicted_state(index, cell["crossings"], cell["fall"]):
            errors += 1
    return errors, skipped


def decode(word):
    reset = np.arange(CELLS) % 2
    flipped = np.bitwise_xor(np.asarray(word), reset)
    ones = int(flipped.sum())
    return ones if flipped[0] else (CODES - ones) % CODES


# DECK
def deck_settings(text):
    def number(pattern):
        match = re.search(pattern, text, re.M)
        if not match:
            raise SweepError(f"benches/dnl.sp has no line matching {pattern!r}")
        return float(match.group(1))
    return {"band_early_lsb": number(r"^let band_early_lsb = (\S+)"),
            "band_late_ps": number(r"^let band_late_ps = (\S+)"),
            "full_swing": number(r"^let full_swing = (\S+) \* rail")}


def kit_folder(kit):
    folder = Path(os.environ["PDK_ROOT"]) / kit / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SweepError(f"no ngspice folder of {kit} under PDK_ROOT")
    return folder


def base_run(corner, folder):
    """The dnl run deck that signoff sim writes for the corner, with the drawn blocks extracted."""
    base = folder / "base"
    command = ["signoff", "sim", str(CONFIG), "dnl", "--corner", corner["name"], "--samples", "0",
               "--out", str(base)]
    for key in ("vdd", "temp"):
        if key in corner.get("at", {}):
            command += ["--at", f"{key}={corner['at'][key]}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    decks = sorted(base.glob("spec/dnl/*/run.sp"))
    if result.returncode or len(decks) != 1:
        raise SweepError(f"signoff sim wrote {len(decks)} dnl decks for {corner['name']}: {result.stderr[-400:]}")
    return decks[0]


def freeze_deck(text, draw):
    if DRAW_LINE not in text:
        raise SweepError("the dnl run deck has no seeded freeze draw to replace")
    return text.replace(DRAW_LINE, f".param freeze_draw = {draw:.6f}")


# RUNS
def run(folder, name, text, kit):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    # The kit's .spiceinit finds its device libraries through PDK.
    with open(log, "w") as out:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, check=False,
                       env=dict(os.environ, PDK=kit))
    return log.read_text()


def read_run(log):
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M)}
    cells, current = [], None
    start = log.find("\nstrobe_at ")
    if start < 0:
        return figures, cells
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)$", log[start:], re.M):
        value = float(value)
        if name == "fall":
            current = {"fall": value, "crossings": []}
            cells.append(current)
        elif current is None:
            continue
        elif name == "t":
            current["crossings"].append(value)
        elif name in ("last", "p_strobe", "n_strobe"):
            current[name] = value
        elif name == "q_read":
            current["q"] = value
    cells = [cell for cell in cells if {"last", "q", "p_strobe", "n_strobe"} <= cell.keys()]
    return figures, cells


def sweep_corner(corner, steps, args, settings, kit):
    folder = Path(args.folder).resolve() / corner["label"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = base_run(corner, folder)
    text = deck.read_text()
    shutil.copy(deck.parent / "cells.spice", folder / "cells.spice")
    shutil.copy(kit_folder(kit) / ".spiceinit", folder / ".spiceinit")

    # Each step is a period over the steps, stretched by a 64th, so the freeze walks through the
    # codes and, over the whole sweep, through one cell in steps of a cell over the steps.
    draws = [step / steps * (1 + 1 / CODES) for step in range(steps)]

    def one(step):
        log = run(folder, f"freeze_{step:02d}", freeze_deck(text, draws[step]), kit)
        return step, read_run(log)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = sorted(pool.map(one, range(steps)))

    rail = corner.get("at", {}).get("vdd", corner["vdd"])
    failures = 0
    offsets, undecided, short = [], [], []
    positions, margins, lsbs = [], [], []
    at = corner.get("at", {})
    print(f"corner {corner['label']} ({corner['process']}, {at.get('vdd', corner['vdd'])} V, "
          f"{at.get('temp', corner['temp'])} C), {steps} steps")
    print("step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v")
    for step, (figures, cells) in results:
        if len(cells) != CELLS or "freeze_errors" not in figures:
            print(f"{step:2d} {draws[step]:.4f} no result")
            failures += 1
            continue
        word = [int(cell["q"] > rail / 2) for cell in cells]
        lsb = figures["t_lsb_ps"] * 1e-12
        lsbs.append(lsb)
        errors, skipped = check_word(cells, rail, settings["band_early_lsb"] * lsb, settings["band_late_ps"] * 1e-12,
                                     settings["full_swing"])
        deck_errors = int(figures["freeze_errors"])
        failures += (errors > 0) + (deck_errors != errors)
        positions.append(decode(word))
        near = min(range(CELLS), key=lambda i: abs(cells[i]["last"] - cells[i]["fall"]))
        for index, cell in enumerate(cells):
            offset = cell["last"] - cell["fall"]
            latched = int(cell["q"] > rail / 2)
            swing = abs(cell["p_strobe"] - cell["n_strobe"])
            if index not in skipped:
                margins.append(abs(cell["q"] - rail / 2))
            if offset > -2 * lsb:
                offsets.append(offset / lsb)
                if latched != predicted_state(index, cell["crossings"], cell["fall"]):
                    undecided.append(offset / lsb)
                if offset < 0 and swing < settings["full_swing"] * rail:
                    short.append(offset / lsb)
        edge = cells[near]
        text_word = "".join(str(bit) for bit in word[::-1])
        print(f"{step:2d} {draws[step]:.4f} {text_word} {positions[-1]:2d} {deck_errors} {errors} "
              f"{','.join(map(str, skipped)) or '-'} {(edge['last'] - edge['fall']) * 1e12:.1f} "
              f"{abs(edge['p_strobe'] - edge['n_strobe']):.3f}")

    # BAND
    def span(values):
        return f"{min(values):.2f} to {max(values):.2f} LSB" if values else "none"
    after = sorted(offset for offset in offsets if offset > 0)
    print(f"last crossings from two cells before the own enable fall on: {span(offsets)}")
    print(f"latched other than the crossings predict: {len(undecided)} cells, {span(undecided)}")
    print(f"crossed before the fall and below full swing at the strobe: {len(short)} cells, {span(short)}")
    print("crossings after the own enable fall, LSB: " + (" ".join(f"{value:.2f}" for value in after) or "none"))
    if margins:
        print(f"latched level nearest half the supply, cells outside the band: {min(margins):.3f} V from it")
    early = max([-value for value in undecided + short if value < 0], default=0.0)
    late = max(after + [value for value in undecided if value > 0], default=0.0)
    lsb = np.mean(lsbs) if lsbs else float("nan")
    print(f"band_early_lsb = {early:.2f} (LSB {lsb * 1e12:.1f} ps)")
    print(f"latest crossing after the own enable fall = {late:.2f} LSB, {late * lsb * 1e12:.0f} ps")

    # CODES
    # The sub-cell walk adds one extra code at most once over the sweep.
    advance = CODES // steps
    moves = [(b - a) % CODES for a, b in zip(positions, positions[1:])]
    advancing = len(positions) == steps and all(move in (advance, advance + 1) for move in moves)
    print(f"p advances by {advance} or {advance + 1} each step = {advancing}, {len(set(positions))} codes seen")
    failures += not advancing
    print(f"freeze_failures {corner['label']} = {failures}")
    return failures


def corner_of(text, corners):
    """A lock corner by name, with commas before any supply or temperature set in place of its own."""
    name, *settings = text.split(",")
    if name not in corners:
        raise SweepError(f"no corner {name} in the lock")
    corner = dict(corners[name], label=text.replace(",", "_").replace("=", ""), at={})
    for setting in settings:
        key, _, value = setting.partition("=")
        if key not in ("vdd", "temp") or not value:
            raise SweepError(f"{setting!r}: only vdd=VALUE or temp=VALUE may follow a corner")
        corner["at"][key] = float(value)
    return corner


def main():
    limits = tomllib.loads(LIMITS.read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    parser = argparse.ArgumentParser(description="freeze sweep of the TDC ring and latches through the dnl deck")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "freeze"))
    parser.add_argument("--corner", nargs="+", default=list(corners),
                        help="lock corners, each perhaps with ,vdd=V or ,temp=C (fast,temp=0)")
    parser.add_argument("--steps", type=int, default=32, help="steps at the typical corner")
    parser.add_argument("--other-steps", type=int, default=8, help="steps at every other corner")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    settings = deck_settings(DECK.read_text())
    print(f"band in the deck: {settings['band_early_lsb']:g} LSB before and {settings['band_late_ps']:g} ps "
          f"after the own enable fall; full swing {settings['full_swing']:g} of the supply")

    failures = 0
    for text in args.corner:
        corner = corner_of(text, corners)
        steps = args.steps if text == "typical" else args.other_steps
        if CODES % steps:
            raise SweepError(f"{steps} steps do not divide {CODES} codes")
        failures += sweep_corner(corner, steps, args, settings, limits["kit"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    print(f"freeze_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as error:
        sys.exit(f"freeze sweep: {error}")
