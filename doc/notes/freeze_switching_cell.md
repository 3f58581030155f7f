# Switching cell that has not crossed at the freeze

## What failed

With the crossing band alone, mismatch sample 1 at typical printed `freeze_errors = 1` and no worst_lsb (signoff sim of the dnl bench at typical with two samples, working tree with the extracted latch bank).

## Cause

Cell 25 crossed 0.19 LSB before its own enable fell and was left out, so cell 24 was the edge cell. Cell 26 had begun to switch and stopped 128 mV apart (p 0.86 V, n 0.74 V at the strobe) without crossing. Its last crossing lay half a period back, outside the band, so it was compared, and its latch resolved it the other way (q 0.22 V at the read).

## Fix

Either of the two cells after the edge cell that is short of full swing (0.8 of the supply) at the strobe is left out as well. The same two cells are the only ones that may be left out at all. Measured by running the same two samples again, which gave no freeze error and worst bins of 0.106 and 0.057 LSB.
