#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fundelaythermometer.calibration import CLASSES, classify, gain, read_include, temp_out  # noqa: E402
from fundelaythermometer.decode import FULL_SCALE, core_state, decode  # noqa: E402

CASES = ROOT / "tests" / "cases"
INCLUDE = ROOT / "rtl" / "calibration_constants.svh"
STEEP = ROOT / "tests" / "logic" / "steep"
BENCH = ROOT / "tests" / "logic" / "tb_controller.sv"
RTL = [ROOT / "rtl" / name for name in
       ("controller.sv", "calibration.sv", "timer.sv", "sequencer.sv", "decoder.sv")]
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_MODELS = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]

FAULTS = {"none": 0, "timeout": 1, "two_transitions": 2, "full_scale": 3, "disagree": 4,
          "reset": 5, "mode_change": 6}
MODES = {"fast": 0, "fine": 1}
CALIBRATION_STEPS = ("fast", "reference", "fine")
DECODE_FAULTS = ("timeout", "two_transitions", "full_scale", "disagree")
PERIODS = (200, 1000)
DELAYS = (130, 1640)       # ns from start to done, fast and fine
REFERENCE_DELAY = 102
LARGEST_CODE = 64 * (FULL_SCALE - 1)


class CaseError(Exception):
    pass


# CORE WORDS
def core_words(code, fault, where):
    """Phase word and counts that the core model drives, with the fault applied."""
    if not 0 <= code <= LARGEST_CODE:
        raise CaseError(f"{where}: code {code} is outside 0..{LARGEST_CODE}")
    phase, count_a, count_b = core_state(code)
    p = code % 64
    if fault == "two_transitions":
        phase ^= 1 << ((p + 8) % 32)
    elif fault == "full_scale":
        count_a = FULL_SCALE
    elif fault == "disagree":
        count_a = (count_a + 1) & FULL_SCALE
    expect_error = fault in ("timeout", "two_transitions", "full_scale", "disagree")
    if fault != "timeout":
        raw, decoded_error = decode(phase, count_a, count_b)
        if decoded_error != expect_error or (not expect_error and raw != code):
            raise CaseError(f"{where}: the words of code {code} with fault {fault} decode to "
                            f"{raw} with error {decoded_error}")
    return phase, count_a, count_b, expect_error


# CASES
def parse_case(path):
    steps = []
    for number, text in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path.name}:{number}"
        words = text.split("#", 1)[0].split()
        if not words:
            continue
        options = dict(word.split("=", 1) for word in words if "=" in word)
        words = [word for word in words if "=" not in word]
        try:
            delay = int(options.pop("delay")) if "delay" in options else None
        except ValueError:
            raise CaseError(f"{where}: delay must be a whole number of ns") from None
        retries = {name: options.pop(name) for name in CALIBRATION_STEPS if name in options}
        if any(fault not in DECODE_FAULTS for fault in retries.values()):
            raise CaseError(f"{where}: a failed calibration step is one of {', '.join(DECODE_FAULTS)}")
        if retries and words[0] != "calibrate":
            raise CaseError(f"{where}: {', '.join(retries)} belong to a calibrate line")
        if options:
            raise CaseError(f"{where}: unknown option {', '.join(options)}")
        if words[0] in ("enable", "idle") and len(words) == 2 and delay is None:
            try:
                value = int(words[1])
            except ValueError:
                raise CaseError(f"{where}: can't read {text.strip()!r}") from None
            if (words[0] == "enable" and value not in (0, 1)) or (words[0] == "idle" and value < 1):
                raise CaseError(f"{where}: can't read {text.strip()!r}")
            steps.append((words[0], number, value))
        elif words[0] == "calibrate" and len(words) == 4 and delay is None:
            try:
                codes = [int(word) for word in words[1:]]
            except ValueError:
                raise CaseError(f"{where}: can't read {text.strip()!r}") from None
            steps.append(("calibrate", number, (codes, retries)))
        elif words[0] == "convert" and len(words) in (3, 4) and words[1] in MODES:
            fault = words[3] if len(words) == 4 else "none"
            if fault not in FAULTS:
                raise CaseError(f"{where}: unknown fault {fault}")
            try:
                code = int(words[2])
            except ValueError:
                raise CaseError(f"{where}: can't read {text.strip()!r}") from None
            steps.append(("convert", number, (MODES[words[1]], code, fault, delay)))
        else:
            raise CaseError(f"{where}: can't read {text.strip()!r}")
    kinds = [kind for kind, _, _ in steps if kind != "enable"]
    if not kinds or kinds[0] != "calibrate":
        raise CaseError(f"{path.name}: a case begins with a calibrate line, after any enable line")
    return steps


def expectations(steps, name, slopes, ss_below, ff_above, places):
    """Records for tb_controller, each a line of integers as its reader takes them.

    The second number of a record is its step, an index into places, which holds the case line
    that made it, so the bench's misses can be traced back.
    """
    def step(line):
        places.append(f"{name}:{line}")
        return len(places) - 1

    records = []
    code25 = [0, 0]
    gains = {}
    temp = 0
    error = 0
    previous_mode = None
    calibrated = False
    enabled = True
    reset = False

    def conversion(line, role, mode, reference, code, fault, delay, interval, expect_valid):
        nonlocal error, temp
        phase, count_a, count_b, failed = core_words(code, fault, f"{name}:{line}")
        raw = 0 if failed else code
        error = int(failed)
        if expect_valid and not failed:
            temp = temp_out(raw, code25[mode], gains[mode, 0], gains[mode, 1])
        else:
            expect_valid = False
        if delay is None:
            delay = REFERENCE_DELAY if reference else DELAYS[mode]
        records.append(f"2 {step(line)} {role} {mode} {reference} {FAULTS[fault]} {phase:08x} {count_a} {count_b} "
                       f"{delay} {raw} {error} {int(expect_valid)} {temp} {interval}")

    for kind, line, values in steps:
        where = f"{name}:{line}"
        if kind == "enable":
            records.append(f"4 {step(line)} {values}")
            if values and not enabled:
                previous_mode = None
            enabled = bool(values)
        elif kind == "idle":
            if enabled or not calibrated:
                raise CaseError(f"{where}: idle needs enable low after a calibration")
            records.append(f"5 {step(line)} {values}")
        elif kind == "calibrate":
            if calibrated:
                raise CaseError(f"{where}: a case calibrates again only after a reset")
            # After rst_n during a conversion the calibration follows that reset alone.
            if not reset:
                records.append(f"1 {step(line)}")
            reset = False
            (fast, reference, fine), retries = values
            # A calibration conversion that fails is repeated with the same code.
            for role, (part, mode, is_reference, code) in enumerate(
                    (("fast", 0, 0, fast), ("reference", 0, 1, reference), ("fine", 1, 0, fine))):
                if part in retries:
                    conversion(line, role, mode, is_reference, code, retries[part], None, 0, False)
                conversion(line, role, mode, is_reference, code, "none", None, 0, False)
            code25 = [fast, fine]
            process = classify(reference, ss_below, ff_above)
            gains = {(mode, segment): gain(slopes[process, mode, segment], code25[mode])
                     for mode in (0, 1) for segment in (0, 1)}
            records.append(f"3 {step(line)} {CLASSES.index(process)} {fast} {fine} "
                           + " ".join(str(gains[mode, segment]) for mode in (0, 1) for segment in (0, 1)))
            calibrated = True
            previous_mode = None
        else:
            if not calibrated:
                raise CaseError(f"{where}: a conversion needs a calibration after the reset")
            if not enabled:
                raise CaseError(f"{where}: a conversion needs enable high")
            mode, code, fault, delay = values
            interval = PERIODS[previous_mode] if previous_mode is not None else 0
            if fault == "reset":
                phase, count_a, count_b, _ = core_words(code, "none", where)
                delay = DELAYS[mode] if delay is None else delay
                records.append(f"2 {step(line)} 3 {mode} 0 {FAULTS[fault]} {phase:08x} {count_a} {count_b} "
                               f"{delay} 0 0 0 0 {interval}")
                temp, error, calibrated, previous_mode, reset = 0, 0, False, None, True
                continue
            conversion(line, 3, mode, 0, code, fault, delay, interval, True)
            previous_mode = mode
    if not enabled:
        raise CaseError(f"{name}: a case ends with enable high")
    return records


# RUN
# The committed slopes cannot reach the lower clamp, so a second suite runs the same RTL with steep
# slopes of its own. Its include is found ahead of the committed one.
SUITES = {"committed": (INCLUDE, CASES), "steep": (STEEP / INCLUDE.name, STEEP)}


def run(folder, include, cases_folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise CaseError(f"{tool} is not on PATH")
    for model in KIT_MODELS:
        if not model.is_file():
            raise CaseError(f"no kit model {model}")
    slopes, ss_below, ff_above, _ = read_include(include)

    cases = sorted(cases_folder.glob("*.txt"))
    if not cases:
        raise CaseError(f"no cases in {cases_folder}")
    records = []
    places = []
    for path in cases:
        records += expectations(parse_case(path), path.name, slopes, ss_below, ff_above, places)
    expected = folder / "expected.txt"
    expected.write_text("\n".join(records) + "\n0 0\n")

    compiled = folder / "tb_controller.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-I", str(include.parent), "-I", str(ROOT / "rtl"), "-o", str(compiled),
         str(BENCH), *map(str, RTL), *map(str, KIT_MODELS)],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise CaseError(f"iverilog failed:\n{build.stdout}{build.stderr}")

    result = subprocess.run(["vvp", "-n", str(compiled), f"+expected={expected}"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    figures = dict(re.findall(r"^(records|checks|failures|unknown_outputs) = (\d+)$", result.stdout, re.MULTILINE))
    if result.returncode != 0 or len(figures) != 4:
        raise CaseError(f"vvp did not finish the bench (exit {result.returncode}):\n"
                        f"{result.stdout[-3000:]}{result.stderr[-3000:]}")
    if int(figures["records"]) != len(records):
        raise CaseError(f"the bench read {figures['records']} records of {len(records)}")
    misses = []
    for number, text in re.findall(r"^MISS step (\d+): (.*)$", result.stdout, re.MULTILINE):
        where = places[int(number)] if int(number) < len(places) else "end of the bench"
        misses.append(f"MISS {where}: {text}")
    if len(misses) != int(figures["failures"]):
        raise CaseError(f"{len(misses)} misses listed against failures = {figures['failures']}")
    return len(cases), records, figures, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR or build/logic)")
    options = parser.parse_args()
    if options.out:
        folder = options.out
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = ROOT / "build" / "logic"

    totals = {"failures": 0, "unknown_outputs": 0}
    lines = []
    for name, (include, cases_folder) in SUITES.items():
        try:
            (folder / name).mkdir(parents=True, exist_ok=True)
            cases, records, figures, misses = run(folder / name, include, cases_folder)
        except (CaseError, ValueError, OSError, subprocess.TimeoutExpired) as problem:
            print(f"logic bench can't run the {name} suite: {problem}", file=sys.stderr)
            return 1
        conversions = sum(record.startswith("2 ") for record in records)
        lines.append(f"{name}: cases {cases}, conversions {conversions}, checks {figures['checks']}, "
                     f"failures {figures['failures']}, unknown outputs {figures['unknown_outputs']}")
        lines += [miss.replace("MISS ", f"MISS {name} ", 1) for miss in misses]
        for figure in totals:
            totals[figure] += int(figures[figure])

    print("\n".join(lines))
    for figure, value in totals.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
