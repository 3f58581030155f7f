#!/usr/bin/env python3
"""Figures of the behavioural model at one corner, from its own block runs and .noise."""

import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench, model  # noqa: E402


def main():
    root, header, netlist, folder = bench.corner_files("build/model")
    behaviour = model.Model(model.run_blocks(header, netlist, folder, noise=True))
    cal = model.Calibration.from_include()
    process = model.process_class(behaviour, cal)

    # PARAMETERS
    parameters = behaviour.parameters
    print(f"# laps: " + ", ".join(f"{temp:g} C {lap:.4f} ns" for temp, lap in sorted(parameters.lap_ns.items())))
    print(f"# TDC step: " + ", ".join(f"{temp:g} C {lsb:.3f} ps" for temp, lsb in sorted(parameters.t_lsb_ps.items())))
    print(f"# fast W at 25 C {parameters.width_ns:.3f} ns, offset {behaviour.offset_ns:.3f} ns, "
          f"start to done {parameters.done_ns:.3f} ns")
    print(f"# class {process} from reference code {behaviour.reference_code()}")

    # READINGS
    worst = {}
    for mode in model.LAPS:
        found = model.errors(behaviour, mode, cal, process)
        temp = max(found, key=lambda key: abs(found[key]))
        worst[mode] = abs(found[temp])
        print(f"# {mode}: code25 {behaviour.raw_code(mode, 25)}, worst error {found[temp]:+.1f} C at {temp} C, "
              f"{behaviour.c_per_lsb(mode):.4f} C per LSB")
    print(f"# fine over fast code slope from 0 to 100 C: {behaviour.slope_ratio():.5f}")
    print("# fine_noise_c_rms is an estimate from .noise of one stage of each ring at its switching point, "
          "white noise only")

    cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU time of the ngspice runs: {(cpu_s.ru_utime + cpu_s.ru_stime) / 60:.2f} minutes")

    print(f"fine_c_per_lsb = {behaviour.c_per_lsb('fine'):.5f}")
    print(f"fine_t_conv_us = {max(behaviour.conversion_us('fine', temp) for temp in model.READING_TEMPERATURES):.4f}")
    print(f"error_abs_max_c = {max(worst.values()):.2f}")
    print(f"fine_noise_c_rms = {model.fine_noise_c(behaviour):.5f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "model")
