#!/usr/bin/env python3
"""Supply sensitivity of the reading, from the sensing ring and the TDC ring at vdd +- 60 mV, 20 C and 30 C."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from fundelaythermometer import bench  # noqa: E402

STEP_V = 0.06
STEP_C = 5.0

LAP_DECK = """* lap time of the sensing ring
.include $ROOT/blocks/sense_ring.spice
vsupply vdd 0 {vdd}
vground vss 0 0
vstart start_source 0 pwl(0 0 1n 0 1.05n {vdd})
rstart start_source start_slow 1k
xstart1 start_slow start_n vdd vss inv
xstart2 start_n start vdd vss inv
vstop stop 0 0
vref ref 0 0
xring start stop ref close vdd vss sense_ring
xload close close_load vdd vss inv
.control
set num_threads=1
save v(vdd) v(close)
* The sixth close edge comes at about 36 ns at the slow corner with 1.02 V, so the run goes to 45 ns.
tran 10p 45n uic
let half = 0.5*v(vdd)[0]
meas tran first when v(close)=$&half rise=2
meas tran last when v(close)=$&half rise=6
let lap_ns = (last - first)/4*1e9
print lap_ns
.endc
.end
"""


def points(vdd, temp):
    return {"low": (vdd - STEP_V, temp), "high": (vdd + STEP_V, temp),
            "cold": (vdd, temp - STEP_C), "warm": (vdd, temp + STEP_C)}


def main():
    root, header, netlist, folder = bench.corner_files("build/supply")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    dnl_body = (root / "benches/dnl.sp").read_text()

    decks = {}
    for name, (supply, temperature) in points(vdd, temp).items():
        decks[f"lap_{name}"] = bench.whole_circuit_deck(LAP_DECK, header, netlist, root, temperature, supply)
        decks[f"tdc_{name}"] = bench.whole_circuit_deck(dnl_body, header, netlist, root, temperature, supply)
    logs = bench.run_decks(decks, folder, minutes=25)

    ratio = {}
    for name in points(vdd, temp):
        lap = bench.read_figures(logs[f"lap_{name}"], ("lap_ns",))["lap_ns"]
        lsb = bench.read_figures(logs[f"tdc_{name}"], ("t_lsb_ps",))["t_lsb_ps"]
        ratio[name] = lap * 1e3 / lsb
        print(f"# {name}: lap {lap:.4f} ns, LSB {lsb:.3f} ps")
    print(f"c_per_v = {bench.supply_c_per_v(ratio, STEP_V, STEP_C):.3f}")
    return 0


if __name__ == "__main__":
    bench.run_command(main, "supply")
