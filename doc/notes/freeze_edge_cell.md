# Edge cell after a late crossing

## What failed

With all three drawn blocks extracted, the dnl run at the slow corner printed `freeze_errors = 1` and no worst_lsb (signoff sim of the dnl bench at slow, no mismatch).

## Cause

Cell 22 was switching when its enable fell. It stood 79 mV apart at the strobe and crossed 6.7 LSB (810 ps) after the fall, beyond the band. The edge cell was taken as the cell outside the band that crossed last, so cell 22 itself became the edge cell and failed the full-swing test, although cell 21, which crossed 0.47 LSB before the fall, was the real edge.

## Fix

The edge cell is the cell that crossed last before the band. Cell 22 is then the cell after the edge, short of full swing at the strobe, and is left out. The word of that run then has no error (the deck's measures checked again by the freeze sweep's arithmetic).
