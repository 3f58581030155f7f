"""Whole-circuit runs for the command benches, and the arithmetic of their figures."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


# NGSPICE OUTPUT

def read_figures(text, names):
    """Return the last value printed as `name = number` for each name; a missing one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable figure line: {line!r}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("figures not printed: " + ", ".join(missing))
    return found


# COMMAND BENCHES

def corner_files(default_folder):
    """The project root, the corner's header and cells, and the run folder that signoff gives a command."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    return Path.cwd(), header, netlist, Path(os.environ.get("SIGNOFF_DIR", default_folder))


def run_command(main, name):
    """Exit non-zero with one line on any bench error, so a failed run never passes as a figure."""
    try:
        sys.exit(main())
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# DECKS

def whole_circuit_deck(body, header, netlist, root, temp=None, vdd=None, controller=None):
    """Turn a bench deck into one that a command bench runs, with its own header, temperature and supply.

    The temperature and supply lines follow the header, because ngspice keeps the last .temp and .param.
    """
    lines = body.splitlines()
    if not lines or not lines[0].strip():
        raise BenchError("a deck starts with its title line")
    text = "\n".join(lines[1:]).replace("$ROOT", str(root))
    if controller is not None:
        if "convert_top.vvp" not in text:
            raise BenchError("the deck names no controller to replace")
        text = text.replace("convert_top.vvp", controller)
    settings = [f".include {header}", f".include {netlist}"]
    if temp is not None:
        settings.append(f".temp {temp:g}")
    if vdd is not None:
        settings.append(f".param vdd={vdd:g}")
    return "\n".join([lines[0], *settings, text]) + "\n"


def run_deck(deck_text, folder, name, minutes):
    """Run one deck from the project root's point of view.

    Included bench files name their own includes as $ROOT/..., which ngspice reads from the environment.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=60 * minutes, env=dict(os.environ, ROOT=str(Path.cwd())))
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice passed {minutes} minutes") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    return log


def run_decks(decks, folder, minutes, jobs=None):
    """Run {name: text} decks in parallel, one ngspice thread each; returns {name: log}."""
    jobs = jobs or min(len(decks), os.cpu_count() or 1)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, text, folder, name, minutes) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


# FIGURES

def converted_codes(logs):
    """Raw code of each run, by name; a run that did not convert is an error."""
    codes = {}
    for name, log in logs.items():
        figures = read_figures(log, ("converted", "raw_code"))
        if figures["converted"] != 1:
            raise BenchError(f"{name} did not convert")
        codes[name] = figures["raw_code"]
        print(f"# {name}: raw code {figures['raw_code']:g}")
    return codes



def rise_min_lsb(codes):
    """Smallest rise of the raw code from each temperature to the next warmer one."""
    if len(codes) < 2:
        raise BenchError("a rise needs two temperatures")
    ordered = [codes[temp] for temp in sorted(codes)]
    return min(warmer - colder for colder, warmer in zip(ordered, ordered[1:]))


def ideal_code(width_ns, lsb_ps):
    """Code that a TDC of step lsb_ps gives a pulse of width_ns, before quantisation."""
    if width_ns <= 0 or lsb_ps <= 0:
        raise BenchError(f"W = {width_ns} ns and the LSB = {lsb_ps} ps must be positive")
    return width_ns * 1e3 / lsb_ps


def relative_reading_difference(ratio, reference_ratio, span_c):
    """Reading difference in C at 25 C + span_c, where each reading scales code / code25 by the reference slope.

    span_c is negative below 25 C, where the reference ratio must be below 1.
    """
    if span_c == 0 or (reference_ratio - 1) * span_c <= 0 or ratio <= 0:
        raise BenchError("the reference code must rise with temperature through 25 C")
    return span_c * ((ratio - 1) / (reference_ratio - 1) - 1)


def c_per_lsb(temp_low, code_low, temp_high, code_high):
    """Temperature step of one LSB from two conversions; a falling or flat code is an error."""
    if temp_high <= temp_low:
        raise BenchError("the second temperature must be the warmer")
    if code_high <= code_low:
        raise BenchError(f"the code does not rise: {code_low} at {temp_low} C, {code_high} at {temp_high} C")
    return (temp_high - temp_low) / (code_high - code_low)


def average_power_uw(vdd, charge_c, idle_a, conversion_s, period_s, controller_uw):
    """Core power from one conversion's charge and the idle current, plus the controller's."""
    if not 0 < conversion_s < period_s:
        raise BenchError("the conversion must fit inside one sample period")
    if charge_c < 0 or idle_a < 0 or controller_uw < 0:
        raise BenchError("charge, idle current and controller power must not be negative")
    core_w = vdd * (charge_c + idle_a * (period_s - conversion_s)) / period_s
    return core_w * 1e6 + controller_uw


def supply_c_per_v(ratio, supply_span_v, temperature_span_c):
    """Signed reading change per volt, from the reading at the low and high supplies and the cold and warm points.

    The figure is positive when the reading rises with supply.
    """
    if supply_span_v <= 0 or temperature_span_c <= 0:
        raise BenchError("the high supply and the warm point must lie above the low and the cold one")
    if min(ratio.values()) <= 0:
        raise BenchError("a ratio must be positive")
    per_volt = (math.log(ratio["high"]) - math.log(ratio["low"])) / supply_span_v
    per_kelvin = (math.log(ratio["warm"]) - math.log(ratio["cold"])) / temperature_span_c
    if per_kelvin <= 0:
        raise BenchError("the ratio does not rise with temperature")
    return per_volt / per_kelvin


def slope_ratio(codes, temperatures):
    """Fine over fast code slope between two temperatures, from codes named MODE_TEMPc."""
    cold, warm = temperatures
    fast = codes[f"fast_{warm}c"] - codes[f"fast_{cold}c"]
    fine = codes[f"fine_{warm}c"] - codes[f"fine_{cold}c"]
    if fast <= 0 or fine <= 0:
        raise BenchError("a code slope is not positive")
    return fine / fast
