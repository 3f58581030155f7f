# Crossings after the enable falls

## What failed

The first freeze check compared every cell with the word that its crossings before its own enable fall predict, and it failed the clean circuit: at typical with the draw of seed 1, cell 27 read 1 where the crossings predicted 0, and one cell did so in most steps of the first freeze sweep.

## Cause

The cell that is switching when its enable falls keeps moving on the charge of its header and footer nodes. It crosses after the fall and latches the flipped state, and at the strobe it is still short of full swing (0.36 V apart at typical). In the first sweep these crossings reached 1.7 LSB at typical. The 32 steps of the recorded sweep found a tail: as the freeze comes earlier in the switching cell the crossing comes later, up to 3.9 LSB (171 ps) at typical, where the cell was 34 mV apart at the strobe. A first band of 2 LSB therefore failed 2 of 32 steps at typical.

## Fix

A cell whose last crossing lies from 0.25 LSB before to 6 LSB after its own enable fall is left out of the comparison. The cell outside the band that crossed last is the edge cell, and it must be at least 0.8 of the supply apart at the strobe. Only the two cells after the edge cell may be left out, so that a cell far from the edge that flips after the freeze still fails (see also the note on the switching cell). Measured by running `make freeze` at all five corners, which then printed no failure (the record of the freeze sweep).
