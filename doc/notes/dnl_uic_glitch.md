# Edges at the uic start in a 1 ps dnl run

## What failed

The 1 ps reference run of the dnl deck at the fast corner printed a tree delay of 845 ps and a worst bin of 13 LSB, and the freeze check counted 17 errors.

## Cause

At the uic start the supply steps from 0 V, and in the first 50 ps tdc_enable, strobe, arm and every enable glitch above half the supply. A 1 ps step resolves the glitch, so `rise=1` on tdc_enable found it at 17 fs, and every crossing was counted from there. Coarser steps step over it, which is why no earlier run showed it.

## Fix

The trunk edge is taken from 0.5 ns on, where the sense pulse starts, and every enable edge and the strobe from the trunk edge on. Measured by running the fast corner at 1 ps again, which then gave a worst bin of 0.006 LSB and no freeze error.
