# Sensing ring sizing for tempco and lap time

The sensing ring is one sense_nand2 and 14 sense_inv, and every node carries one extra inv input as its tap load. The lap time must sit between 3.5 and 4.5 ns at tt, 1.2 V and 25 C, and the delay tempco must reach +0.25 %/K from 0 to 100 C.

## What failed

Our first sizing used the same L for both devices (2/1 um at L = 0.5 um). With the tap loads it gave a lap of 5.3 ns and +0.237 %/K, so it missed both limits. A shorter L brings the lap in but lowers the tempco further (2/1 um at L = 0.4 um gave 3.8 ns and +0.215 %/K).

## Cause

The nmos current falls faster with temperature than the pmos current in these devices. With balanced devices about half of every lap is set by the pmos edges, which dilutes the tempco. We saw this in a sweep of a 15-stage inverter ring at tt, 1.2 V:

| pmos W/L (um) | nmos W/L (um) | lap at 25 C (ns) | tempco (%/K) |
|---|---|---|---|
| 2/0.5 | 1/0.5 | 5.33 | 0.237 |
| 2/0.5 | 1/0.3 | 4.40 | 0.192 |
| 2/0.3 | 1/0.5 | 3.33 | 0.233 |
| 2/0.2 | 1/0.8 | 3.66 | 0.277 |
| 2/0.2 | 1/1.0 | 4.59 | 0.299 |

## Fix

The pmos is made short and wide (2/0.2 um), so the long nmos (1/0.8 um) sets most of the lap and its tempco. L of the nmos is the knob for the lap time. In sense_nand2 each nmos of the stack is 1.41/0.57 um, which keeps the strength and the gate area of the sense_inv nmos, so close sees the same load as every other node.

The lap time benchmark at tt, 1.2 V gives:

| temperature (C) | lap (ns) | fast pulse width (ns) |
|---|---|---|
| 0 | 3.769 | 60.76 |
| 25 | 4.032 | 64.98 |
| 50 | 4.306 | 69.37 |
| 75 | 4.588 | 73.88 |
| 100 | 4.873 | 78.44 |

The mean tempco is +0.274 %/K, taken as the change of the lap from 0 to 100 C over the lap at 25 C. We chose a lap of about 4 ns, near the middle of the allowed range, because a longer lap costs simulation time in every whole-circuit bench and a shorter one needs a shorter L and loses tempco.
