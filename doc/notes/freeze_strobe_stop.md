# Stop on the strobe in the dnl deck

## What failed

The first dnl run with the freeze check stopped on `v(strobe) > 0.5`, and the following measure of the strobe at half the supply (0.6 V) failed as out of interval, so the read time came out as -1 and every latch measure failed.

## Cause

The stop leaves the last point just above the stop level. At 1.2 V that point was below half the supply, so the data held no crossing of 0.6 V yet.

## Fix

The run stops when the strobe passes half the supply of the run, the level that the measure uses. Measured by running the dnl deck at typical again.
