"""Behavioural model of the thermometer, with its parameters taken from short block runs."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from scipy.interpolate import CubicSpline

from fundelaythermometer import bench, calibration, jitter as ring_jitter

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "thermometer.toml"
LIMITS = ROOT / "signoff" / "thermometer.limits.toml"
INCLUDE = ROOT / "rtl" / "calibration_constants.svh"

LAPS = {"fast": 16, "fine": 128}
MODE_NUMBERS = {"fast": 0, "fine": 1}
LAP_TEMPERATURES = (0, 25, 50, 75, 100)
LSB_TEMPERATURES = (0, 25, 100)
READING_TEMPERATURES = tuple(range(0, 101))
CALIBRATION_TEMPERATURE = 25
REFERENCE_NS = 100.0          # one period of the 10 MHz clk
SUPPLY_RANGE = (1.08, 1.32)
SLOPE_RATIO = LAPS["fine"] // LAPS["fast"]
SLOPE_RATIO_TOLERANCE = 0.003
BLOCK_JOBS = 4                # ngspice runs at once in one corner's block runs
DECKS = {"lap": "benches/model_lap.sp", "width": "benches/model_width.sp", "lsb": "benches/model_lsb.sp"}
BLOCK_RUN_NAME = re.compile(r"^(lap|width|lsb)_[0-9.]+c$")


class ModelError(RuntimeError):
    pass


# PARAMETERS
@dataclass(frozen=True)
class Parameters:
    lap_ns: dict                  # sensing ring lap by temperature
    width_ns: float               # fast pulse width at 25 C
    width_lap_ns: float           # lap timed in the same run as width_ns
    done_ns: float                # fast start to done at 25 C
    t_lsb_ps: dict                # TDC step by temperature
    jitter: dict = field(default_factory=dict)   # per-edge jitter of one stage of each ring, s


class Model:
    """W(T) = N lap(T) + offset, code(T) = W(T) / t_lsb(T), quantised by the TDC."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.lap = _spline(parameters.lap_ns, "lap")
        self.t_lsb = _spline(parameters.t_lsb_ps, "TDC step")
        self.offset_ns = parameters.width_ns - LAPS["fast"] * parameters.width_lap_ns
        self.done_offset_ns = parameters.done_ns - LAPS["fast"] * parameters.width_lap_ns

    def width_ns(self, mode, temp):
        return LAPS[mode] * float(self.lap(temp)) + self.offset_ns

    def code(self, mode, temp):
        """Code before quantisation."""
        return self.width_ns(mode, temp) * 1e3 / float(self.t_lsb(temp))

    def raw_code(self, mode, temp):
        return math.floor(self.code(mode, temp))

    def reference_code(self):
        return math.floor(REFERENCE_NS * 1e3 / float(self.t_lsb(CALIBRATION_TEMPERATURE)))

    def conversion_us(self, mode, temp):
        return (LAPS[mode] * float(self.lap(temp)) + self.done_offset_ns) / 1e3

    def c_per_lsb(self, mode):
        """Largest temperature step of one LSB between neighbouring 1 C points."""
        codes = [self.code(mode, temp) for temp in READING_TEMPERATURES]
        rises = numpy.diff(codes)
        if min(rises) <= 0:
            raise ModelError(f"the {mode} code does not rise everywhere from 0 to 100 C")
        return float(max(1 / rises))

    def slope_ratio(self, low=READING_TEMPERATURES[0], high=READING_TEMPERATURES[-1]):
        """Fine over fast code slope between two temperatures, unquantised."""
        fast = self.code("fast", high) - self.code("fast", low)
        fine = self.code("fine", high) - self.code("fine", low)
        return fine / fast


def _spline(points, name):
    temps = sorted(points)
    if len(temps) < 2:
        raise ModelError(f"the {name} needs two temperatures at least")
    values = [points[temp] for temp in temps]
    if min(values) <= 0:
        raise ModelError(f"every {name} must be positive")
    if len(temps) == 2:
        return lambda temp: numpy.interp(temp, temps, values, left=None, right=None)
    return CubicSpline(temps, values)


# CALIBRATION
@dataclass(frozen=True)
class Calibration:
    slopes: dict                  # (class, mode number, segment) -> slope
    ss_below: int
    ff_above: int

    @classmethod
    def from_include(cls, path=INCLUDE):
        slopes, ss_below, ff_above, _ = calibration.read_include(path)
        return cls(slopes, ss_below, ff_above)


def process_class(model, cal):
    return calibration.classify(model.reference_code(), cal.ss_below, cal.ff_above)


def readings(model, mode, cal, process=None):
    """{temperature: temp_out in C} after the 25 C self-calibration, with the RTL's integers."""
    process = process or process_class(model, cal)
    number = MODE_NUMBERS[mode]
    code25 = model.raw_code(mode, CALIBRATION_TEMPERATURE)
    below = calibration.gain(cal.slopes[process, number, 0], code25)
    above = calibration.gain(cal.slopes[process, number, 1], code25)
    return {temp: calibration.temp_out(model.raw_code(mode, temp), code25, below, above) / 10
            for temp in READING_TEMPERATURES}


def errors(model, mode, cal, process=None):
    return {temp: reading - temp for temp, reading in readings(model, mode, cal, process).items()}


def minimax_slope(model, mode, segment):
    """Integer slope of one segment that gives the smallest worst error, through the 25 C point."""
    code25 = model.raw_code(mode, CALIBRATION_TEMPERATURE)
    if segment == 0:
        temps = [temp for temp in READING_TEMPERATURES if temp <= CALIBRATION_TEMPERATURE]
    else:
        temps = [temp for temp in READING_TEMPERATURES if temp >= CALIBRATION_TEMPERATURE]
    raws = [model.raw_code(mode, temp) for temp in temps]
    end = temps[0] if segment == 0 else temps[-1]
    relative = model.code(mode, end) / model.code(mode, CALIBRATION_TEMPERATURE) - 1
    estimate = round(10 * (end - CALIBRATION_TEMPERATURE) / relative)
    best = None
    for slope in range(max(1, int(estimate * 0.9)), min(calibration.SLOPE_MAX, int(estimate * 1.1)) + 1):
        gain = calibration.gain(slope, code25)
        worst = max(abs(calibration.temp_out(raw, code25, gain, gain) - 10 * temp)
                    for raw, temp in zip(raws, temps))
        if best is None or worst < best[0]:
            best = (worst, slope)
    return best[1]


# BLOCK RUNS
def block_decks(header, netlist, lap_temperatures=LAP_TEMPERATURES, lsb_temperatures=LSB_TEMPERATURES):
    decks = {}
    texts = {name: (ROOT / path).read_text() for name, path in DECKS.items()}
    for temp in lap_temperatures:
        if temp != CALIBRATION_TEMPERATURE:
            decks[f"lap_{temp:g}c"] = bench.whole_circuit_deck(texts["lap"], header, netlist, ROOT, temp)
    decks["width_25c"] = bench.whole_circuit_deck(texts["width"], header, netlist, ROOT, CALIBRATION_TEMPERATURE)
    for temp in lsb_temperatures:
        decks[f"lsb_{temp:g}c"] = bench.whole_circuit_deck(texts["lsb"], header, netlist, ROOT, temp)
    return decks


def split_block_logs(logs):
    """Take the model's block runs out of a bench's {name: log}, and return them."""
    return {name: logs.pop(name) for name in list(logs) if BLOCK_RUN_NAME.match(name)}


def parameters_from_logs(logs, jitter=None):
    """The width run times the lap at 25 C as well, so no lap run is made there."""
    lap, lsb = {}, {}
    for name, log in logs.items():
        kind, temp = name.rsplit("_", 1)
        temp = float(temp.rstrip("c"))
        if kind == "lap":
            lap[temp] = bench.read_figures(log, ("lap_ns",))["lap_ns"]
        elif kind == "lsb":
            lsb[temp] = bench.read_figures(log, ("t_lsb_ps",))["t_lsb_ps"]
    width = bench.read_figures(logs["width_25c"], ("w_ns", "lap_ns", "done_ns"))
    lap[float(CALIBRATION_TEMPERATURE)] = width["lap_ns"]
    return Parameters(lap, width["w_ns"], width["lap_ns"], width["done_ns"], lsb, jitter or {})


def run_blocks(header, netlist, folder, noise=True):
    jitter = ring_jitter.stage_jitter(header, netlist, ROOT, Path(folder) / "noise") if noise else {}
    logs = bench.run_decks(block_decks(header, netlist), folder, minutes=10, jobs=BLOCK_JOBS)
    return parameters_from_logs(logs, jitter)


# NOISE
def fine_noise_c(model):
    """Reading noise of a fine conversion at 25 C, from white edge jitter of the two rings."""
    jitter = model.parameters.jitter
    temp = CALIBRATION_TEMPERATURE
    t_lsb_s = float(model.t_lsb(temp)) * 1e-12
    # The TDC ring makes one transition per LSB, so its stage delay is the LSB.
    noise_lsb = ring_jitter.code_noise_lsb(LAPS["fine"], jitter["sense_s"], jitter["tdc_s"],
                                           model.width_ns("fine", temp) * 1e-9, t_lsb_s, t_lsb_s)
    slope = model.code("fine", temp + 0.5) - model.code("fine", temp - 0.5)
    return noise_lsb / slope


# COMMAND LINE
def corner_supplies():
    """{corner name: supply} of the lock's corners."""
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: float(corner["vdd"]) for corner in tomllib.load(handle).get("corner", [])}


def table(model, mode, cal):
    process = process_class(model, cal)
    lines = [f"# class {process} from reference code {model.reference_code()}, "
             f"code25 {model.raw_code(mode, CALIBRATION_TEMPERATURE)} ({mode})",
             "temp_c  raw_code  reading_c  error_c"]
    found = errors(model, mode, cal, process)
    for temp in READING_TEMPERATURES:
        lines.append(f"{temp:6d}  {model.raw_code(mode, temp):8d}  {temp + found[temp]:9.1f}  {found[temp]:7.1f}")
    worst = max(found, key=lambda temp: abs(found[temp]))
    lines.append(f"worst error {found[worst]:+.1f} C at {worst} C")
    return "\n".join(lines)


def _fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(2)


def save_cases(runs, path, generator):
    """Write {(corner, vdd): Parameters} as test cases, with the line that says what made them."""
    cases = [dict(_parameter_data(parameters), corner=corner, vdd=vdd) for (corner, vdd), parameters in sorted(runs.items())]
    Path(path).write_text(json.dumps({"generated_by": generator, "runs": cases}, indent=1) + "\n")


def load_cases(path):
    data = json.loads(Path(path).read_text())
    return {(case["corner"], round(case["vdd"], 3)): _parameters(case) for case in data["runs"]}


def _parameter_data(parameters):
    return {"lap_ns": {f"{temp:g}": value for temp, value in parameters.lap_ns.items()},
            "t_lsb_ps": {f"{temp:g}": value for temp, value in parameters.t_lsb_ps.items()},
            "width_ns": parameters.width_ns, "width_lap_ns": parameters.width_lap_ns,
            "done_ns": parameters.done_ns}


def _parameters(data):
    return Parameters({float(temp): value for temp, value in data["lap_ns"].items()}, data["width_ns"],
                      data["width_lap_ns"], data["done_ns"],
                      {float(temp): value for temp, value in data["t_lsb_ps"].items()})


def corner_runs(corners, supplies, folder, jobs=2):
    """Parameters of each corner and supply from the block runs, which signoff sim prepares.

    Returns {(corner, vdd): Parameters}; a run that failed or wrote no parameters is an error.
    """
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not kit.is_dir():
        raise ModelError(f"no process kit at {kit}")
    for tool in ("ngspice", "signoff", "make"):
        if shutil.which(tool) is None:
            raise ModelError(f"{tool} is not on PATH")
    # signoff sim extracts the drawn blocks from their GDS, so the cells and the layout are built first.
    built = subprocess.run(["make", "--no-print-directory", "-s", "all", "layout"], cwd=ROOT, capture_output=True,
                           text=True)
    if built.returncode != 0:
        raise ModelError("make all layout failed: " + " ".join((built.stdout + built.stderr).split()[-12:]))
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "model_blocks", "--corner", ",".join(corners),
               "--samples", "0", "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in supplies), "-j", str(jobs),
               "--out", folder]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {}
    for path in (ROOT / folder).glob("spec/model_blocks/*/parameters.json"):
        data = json.loads(path.read_text())
        found[data["corner"], round(data["vdd"], 3)] = _parameters(data)
    missing = [(corner, vdd) for corner in corners for vdd in supplies if (corner, round(vdd, 3)) not in found]
    if result.returncode != 0 or missing:
        last = (result.stdout + result.stderr).strip().splitlines()[-1:]
        raise ModelError(f"the block runs in {folder} failed ({'; '.join(last) or 'no output'})")
    return found


def block_run():
    """The command of bench model_blocks: one corner's block runs, saved for the caller."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    root, header, netlist, _ = bench.corner_files(folder)
    parameters = run_blocks(header, netlist, folder, noise=False)
    data = dict(_parameter_data(parameters), corner=os.environ.get("SIGNOFF_CORNER", ""),
                vdd=float(os.environ.get("SIGNOFF_VDD", "nan")))
    (folder / "parameters.json").write_text(json.dumps(data, indent=1) + "\n")
    print(f"code25 = {Model(parameters).raw_code('fast', CALIBRATION_TEMPERATURE)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fundelaythermometer.model",
                                     description="calibrated error of the model from 0 to 100 C")
    parser.add_argument("--mode", default="fast")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--slope-ratio", action="store_true",
                        help="check the fine over fast code slope from 0 to 100 C against 8 instead")
    parser.add_argument("--blocks", action="store_true", help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.blocks:
        bench.run_command(block_run, "model")

    if args.mode not in LAPS:
        _fail(f"unknown mode {args.mode!r}, use fast or fine")
    corners = corner_supplies()
    if args.corner not in corners:
        _fail(f"unknown corner {args.corner!r}, use one of {', '.join(corners)}")
    vdd = args.vdd if args.vdd is not None else corners[args.corner]
    if not SUPPLY_RANGE[0] <= vdd <= SUPPLY_RANGE[1]:
        _fail(f"a supply of {vdd:g} V is outside {SUPPLY_RANGE[0]:g} to {SUPPLY_RANGE[1]:g} V")

    folder = f"build/runs/model-{args.corner}-{vdd:g}v"
    try:
        parameters = corner_runs([args.corner], [vdd], folder)[args.corner, round(vdd, 3)]
        if args.slope_ratio:
            return check_slope_ratio(Model(parameters), f"{args.corner}, {vdd:g} V")
        print(f"# {args.corner}, {vdd:g} V, {args.mode} mode, block runs in {folder}")
        print(table(Model(parameters), args.mode, Calibration.from_include()))
    except (ModelError, bench.BenchError, OSError, ValueError, KeyError) as error:
        _fail(str(error))
    return 0


def check_slope_ratio(behaviour, where):
    """W must be exactly N laps plus a fixed offset, so the fine code rises 8 times as fast."""
    ratio = behaviour.slope_ratio()
    print(f"fine over fast code slope from 0 to 100 C at {where}: {ratio:.5f}")
    if abs(ratio / SLOPE_RATIO - 1) > SLOPE_RATIO_TOLERANCE:
        print(f"model: the slope ratio {ratio:.4f} is not within {SLOPE_RATIO_TOLERANCE:.1%} of {SLOPE_RATIO}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
