# Start of lap 1 in the dnl bins

## What failed

With the bins taken from laps 1 and 2 in place of laps 2 and 3, code 1 read 0.026 LSB narrow at typical without mismatch, against 0.001 LSB from lap 2 alone (1 ps step).

## Cause

Cell 0 starts on the rising edge of its own enable, not on a crossing of cell 31, and the start rings through the next cells. In lap 1, code 1 is 5 % narrow and codes 2 to 7 alternate by 2.4 to 0.5 %. Beyond code 7 the two laps agree within 0.4 %. A conversion never ends in lap 1, since the sense pulse lasts about 24 TDC periods, so the start belongs to no code that the converter reads.

## Fix

Codes 0 to 7 come from lap 2 alone, and codes 8 to 63 are averaged over both laps. This also took the largest bin error of the coarse steps down (at 15 ps and sample 2, from 0.030 to 0.024 LSB against 1 ps). Measured by running the dnl deck at typical, no mismatch and samples 1 and 2, at 1 ps.
