# Length of the supply bench's lap deck

## What failed

In the whole CI run of 9d98456 the stretch row supply_sensitivity printed no figure, because at the slow corner three of the four lap decks of the supply bench ended before the sixth rising edge of close, which the lap measure needs.

## Cause

The lap deck ran to 30 ns. With the drawn sense_ring the lap at ss, 25 C is about 6.9 ns at 1.02 V, so the sixth edge came at 35.9 ns.

## Fix

The deck runs to 45 ns. `signoff sim signoff/thermometer.toml supply` at all five corners then printed a figure at every corner, 157 to 341 C/V (drawn blocks extracted), which misses the stretch limit of 10 C/V (see the note on supply sensitivity).
