# Crossings of the dnl deck timed against the enable fall

## What failed

The dnl deck timed each crossing against the rise of that cell's own enable, while the cells freeze on its fall. A cell whose enable falls late but rises on time was therefore read with even bins. With ideal rails at a 40 ps LSB and cell 7's enable falling 15 ps late, the true bins on either side of cell 7 are 25 and 55 ps (0.375 LSB), and the deck printed a worst bin of 0.0. The arithmetic tests missed it, because they delayed both enable edges and the rails together.

## Cause

The code that a freeze gives depends on which cells crossed before their own enable fell. The rise of the enable only starts the run, so its skew has no part in any bin, and the fall skew, which can differ from it in a mismatch sample, was never taken off.

## Fix

The deck measures the fall of all 32 enables once the pulse has ended, takes each crossing's time from the fall of its own enable, and uses the same falls in the freeze check. skew_ps is now the spread of the falls, and tree_ps stays the delay from the tdc_enable rise to the cell enables. The arithmetic tests now have one case with the fall 15 ps late and the rise on time (0.375 LSB), one with the rise late and the fall on time (no bin moves), and one that reads the deck's log with the parser of `make freeze`.

The dnl bench at typical without mismatch (signoff sim, drawn blocks extracted) gave the following.

| figure | timed against the rise | timed against the fall |
|---|---|---|
| worst_lsb | 0.0490 | 0.0495 |
| t_lsb_ps | 74.23 | 74.23 |
| skew_ps | 0.56 (rises) | 1.10 (falls) |
| freeze_errors | 0 | 0 |
