# Temperatures and loads of the resolution bench

## What failed

The resolution bench ran its figure runs at 15 and 35 C at every corner, so at the slow corner (0 C) and the fast corner (100 C) the step of one LSB came from temperatures 25 to 75 C away from the corner's own. The width run, benches/pulse_width.sp, also left out loads that the core puts on the time base: the 3 fF wire loads on launch, stop and sensepulse (cw_launch, cw_stop and cw_sensepulse in the core) and the reference gate's nand2 input on launch.

## Cause

The temperatures were fixed when the bench ran at the typical corner alone. The width run was built from the sensing ring's own bench, which has none of the loads that the core adds around the ring.

## Fix

The bench takes its points 10 C either side of the corner's temperature (SIGNOFF_TEMP). The width run carries the three 3 fF loads and an instance of the reference gate with ref and clk low, whose nand2 input loads launch as in the core. A test compares the three loads with the core's netlist.

## Runs

`signoff sim signoff/thermometer.toml resolution --corner typical --samples 0`, drawn blocks extracted and leaf cells from their schematics. The typical corner is at 25 C, so its points stay at 15 and 35 C and only the loads move W.

| run | W at 15 C | W at 35 C | LSB at 15 C | LSB at 35 C | c_per_lsb | CPU |
|---|---|---|---|---|---|---|
| without the core's loads | 71.8162 ns | 75.6809 ns | 73.613 ps | 74.156 ps | 0.4447 C | 6.1 min |
| with the core's loads | 71.8357 ns | 75.7007 ns | 73.613 ps | 74.156 ps | 0.4447 C | 6.8 min |

The loads lengthen W by 0.03 %, and the resolution figure does not change at four digits.
