#!/usr/bin/env python3

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = 32
CODES = 64
PHASES = 4

# Mid-swing means the rails were closer than this fraction of the supply when the cell froze.
MID_SWING = 0.5


def bus(prefix):
    names = [f"{prefix}{i}" for i in range(CELLS)]
    return "\n".join("+ " + " ".join(names[k:k + 16]) for k in range(0, CELLS, 16))


def header(args):
    return "\n".join([
        f".lib cornerMOSlv.lib mos_{args.corner}",
        f".temp {args.temp}",
        f".param vdd={args.vdd}",
        ".options method=gear reltol=1e-4",
        f".include {ROOT}/build/cells/all.spice",
        f".include {ROOT}/blocks/pulse_select.spice",
        f".include {ROOT}/blocks/tdc_ring.spice",
        f".include {ROOT}/blocks/latch_bank.spice",
        f".include {ROOT}/blocks/strobe_done.spice",
    ])


def circuit(fall):
    # The supply node is not called vdd, because ngspice 45 replaces a node named like a
    # parameter on an instance line of more than 100 nodes.
    return f"""
vsupply supply 0 {{vdd}}
varm arm_src 0 pwl(0 0 0.2n 0 0.22n {{vdd}})
rarm arm_src arm_r 1k
xarm1 arm_r arm_m supply 0 inv
xarm2 arm_m arm supply 0 tdc_buf
vsense sense_src 0 pwl(0 0 0.5n 0 0.52n {{vdd}} {fall:.5e} {{vdd}} {fall + 2e-11:.5e} 0)
rsense sense_src sense_r 1k
xsense1 sense_r sense_m supply 0 inv
xsense2 sense_m sensepulse supply 0 inv
xselect arm 0 0 sensepulse tdc_enable
{bus('en')}
+ supply 0 pulse_select
xring arm
{bus('en')}
{bus('p')}
{bus('n')}
+ clka clkb supply 0 tdc_ring
xlatches strobe arm
{bus('p')}
{bus('n')}
{bus('q')}
+ supply 0 latch_bank
xstrobe tdc_enable arm strobe done supply 0 strobe_done
cload_clka clka 0 2f
cload_clkb clkb 0 2f
cload_done done 0 2f
"""


def freeze_deck(fall, stop, args):
    lines = [f"TDC freeze at {fall:.5e}", header(args), circuit(fall), ".control", "set num_threads=1",
             "save v(supply) v(tdc_enable) v(strobe) v(done) "
             + " ".join(f"v(p{i}) v(n{i}) v(en{i}) v(q{i})" for i in range(CELLS)),
             f"tran 5p {stop:.5e} uic",
             "let half = v(supply)[0] / 2",
             "meas tran t_freeze when v(tdc_enable)=$&half fall=1",
             "meas tran t_strobe when v(strobe)=$&half rise=1",
             "meas tran t_done when v(done)=$&half rise=1",
             "let t_read = t_strobe + 400p"]
    for i in range(CELLS):
        lines += [f"meas tran t_en{i} when v(en{i})=$&half fall=1",
                  f"meas tran rail_p{i} find v(p{i}) at=$&t_en{i}",
                  f"meas tran rail_n{i} find v(n{i}) at=$&t_en{i}",
                  f"meas tran q{i} find v(q{i}) at=$&t_read"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def period_deck(args):
    lines = ["TDC free-running period", header(args), circuit(20e-9), ".control", "set num_threads=1",
             "save v(p0) v(n0) v(tdc_enable)", "tran 5p 8n uic",
             "meas tran t_start when v(tdc_enable)=0.5 rise=1",
             "meas tran t_first when v(p0)=v(n0) cross=1 from=$&t_start",
             "meas tran t_one when v(p0)=v(n0) cross=3 from=$&t_start",
             "meas tran t_two when v(p0)=v(n0) cross=5 from=$&t_start",
             ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT, check=False)
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+(\S+)", log.read_text(), re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return values


def decode(word):
    reset = np.arange(CELLS) % 2
    flipped = np.bitwise_xor(word, reset)
    ones = int(flipped.sum())
    return ones if flipped[0] else (CODES - ones) % CODES


def main():
    parser = argparse.ArgumentParser(description="freeze sweep of the TDC ring and latches")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "freeze"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=25)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--phases", type=int, nargs="*", default=list(range(PHASES)))
    parser.add_argument("--steps", type=int, default=CODES)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ["PDK_ROOT"]) / os.environ.get("PDK", "ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit, folder / ".spiceinit")

    # PERIOD
    ring = run(folder, "period", period_deck(args))
    if not {"t_one", "t_two", "t_first"} <= ring.keys():
        sys.exit("freeze sweep: the free-running ring did not run")
    period = ring["t_two"] - ring["t_one"]
    cell = period / CODES
    print(f"period_ns = {period * 1e9:.4f}")
    print(f"t_lsb_ps = {cell * 1e12:.3f}")

    # Freezes start 16 cells into the first lap, clear of the start-up of cell 0.
    base = ring["t_first"] + 15.5 * cell - (ring["t_start"] - 0.5e-9)
    jobs = []
    for phase in args.phases:
        for step in range(args.steps):
            fall = base + step * cell + phase * cell / PHASES
            jobs.append((phase, step, fall))

    def one(job):
        phase, step, fall = job
        # The first step runs long enough to time done as well.
        stop = fall + (3.5e-9 if step == 0 else 1.2e-9)
        values = run(folder, f"freeze_{phase}_{step:02d}", freeze_deck(fall, stop, args))
        return job, values

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = sorted(pool.map(one, jobs))

    # DECODE
    failures = 0
    half = args.vdd / 2
    print("phase step word(q31..q0) p mid_swing_cells strobe_ps done_ps")
    by_phase = {}
    for (phase, step, fall), values in results:
        needed = [f"{name}{i}" for name in ("q", "rail_p", "rail_n") for i in range(CELLS)] + ["t_strobe", "t_freeze"]
        if not all(name in values for name in needed):
            print(f"{phase} {step:2d} no result")
            failures += 1
            continue
        word = np.array([1 if values[f"q{i}"] > half else 0 for i in range(CELLS)])
        position = decode(word)
        mid = [i for i in range(CELLS)
               if abs(values[f"rail_p{i}"] - values[f"rail_n{i}"]) < MID_SWING * args.vdd]
        text = "".join(str(b) for b in word[::-1])
        strobe = (values["t_strobe"] - values["t_freeze"]) * 1e12
        done = (values.get("t_done", float("nan")) - values["t_freeze"]) * 1e12
        print(f"{phase} {step:2d} {text} {position:2d} {','.join(map(str, mid)) or '-'} {strobe:.0f} {done:.0f}")
        by_phase.setdefault(phase, []).append(position)

    # CHECKS
    for phase, positions in sorted(by_phase.items()):
        steps = [(b - a) % CODES for a, b in zip(positions, positions[1:])]
        once = sorted(positions) == list(range(CODES)) if args.steps == CODES else len(set(positions)) == len(positions)
        advancing = all(s == 1 for s in steps)
        print(f"phase {phase}: every code once = {once}, advances by one = {advancing}")
        failures += (not once) + (not advancing)
    print(f"freeze_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
