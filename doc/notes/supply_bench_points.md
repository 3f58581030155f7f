# Figure runs and supply points of the supply bench

## What failed

The supply bench had three faults.

- It took the TDC LSB from the dnl deck, whose 20 ps trapezoidal step reads the LSB 0.2 to 1.2 % long, and the lap from a sensing ring deck whose 10 ps step had never been compared with a converged one.
- It stepped the supply 60 mV either side of the corner's supply, so the slow corner ran at 1.02 V and the fast corner at 1.38 V, outside the specified 1.08 to 1.32 V.
- It printed the magnitude of the figure, although the reading rises with supply.

## Cause

The bench was written before the resolution bench had its figure runs, and the supply step was not clipped to the specified range. The magnitude came from the function that forms the figure.

## Fix

The bench now takes W from benches/pulse_width.sp (10 ps step, W within 0.15 % of a 5 ps run) and the LSB from benches/tdc_lsb.sp (5 ps step, within 0.4 % of a 1 ps run), the decks of the resolution bench. W / LSB is the fast-mode code itself, so the ratio needs no lap-to-width offset. The supply points lie 60 mV either side of the corner's supply, clipped to 1.08 and 1.32 V, so the slow corner uses 1.08 and 1.14 V and the fast corner 1.26 and 1.32 V. The temperature points lie 5 C either side of the row's temperature at the corner's supply. c_per_v is signed and positive when the reading rises with supply.

At the slow corner and 1.08 V the pulse of the width run ends at 114 ns and the fourth clka edge of the LSB run comes at 24.6 ns, past the old bounds of 100 and 20 ns. Both decks now stop on their own end condition within bounds of 200 and 40 ns.

## Runs

`signoff sim signoff/thermometer.toml supply --samples 0`, drawn blocks extracted and leaf cells from their schematics, at 25 C.

| corner | supplies | W low, high (ns) | LSB low, high (ps) | code cold, warm | c_per_v | CPU |
|---|---|---|---|---|---|---|
| typical, before | 1.14, 1.26 V | lap 4.9426, 4.2692 | 82.736, 67.415 (dnl deck) | | 213.82 (magnitude) | 3.1 min |
| typical | 1.14, 1.26 V | 79.6597, 68.7743 | 82.426, 67.028 | 986.75, 1009.24 | +221.36 | 13.5 min |
| slow | 1.08, 1.14 V | 99.9038, 90.7222 | 118.984, 103.441 | 829.91, 849.45 | +312.17 | 19.1 min |
| typical, width run with the core's loads | 1.14, 1.26 V | 79.6817, 68.7920 | 82.426, 67.028 | 987.02, 1009.51 | +221.35 | 14.7 min |

The figure still misses the stretch limit of 10 C/V for the reason in the note on supply sensitivity. CPU is the user time of the whole `signoff sim` run. The figure runs cost about four times as much as the old decks at typical, most of it in the 5 ps LSB runs, and the five corners of a CI run will cost in proportion.

## Cost

At four times the cost of the old decks, the five corners of a CI run would have spent about 70 CPU-minutes on a stretch row. The bench now takes both figures from the model's block runs, which are figure runs as well: the lap over two laps of the sensing ring at a 20 ps trapezoidal step (0.12 % above a 2.5 ps gear step) and the LSB over one steady TDC period at 8 ps (0.17 % at typical and 0.37 % at ff with 1.32 V and 0 C above a 1 ps gear step, doc/runs.md). The ratio is then 16 laps over the LSB, without the pulse former's offset of about half a nanosecond, which moves little with supply.
