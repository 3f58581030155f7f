# Lap time of the first drawn sensing ring

## What failed

The first sense_ring layout gave a lap of 5.61 ns at tt, 7.69 ns at ss and 5.94 ns at ff on the extracted netlist (328.7 fF of wiring), against 3.68 ns at tt for the schematic without its wire capacitors. Every ring node carried 15 to 18 fF of wiring instead of the 2 fF estimate.

## Cause

The enable gates (xidle, xgate, xrun) sat at the far end of the row, so the run track crossed the whole block beside every ring link and took 7 to 8 fF from each node. The block channel tracks were at the minimum pitch of 0.42 um, where the side coupling of the thick Metal3 is about 0.2 fF per um.

## Fix

The enable gates are placed at the start of the row, beside stage 0, and the block channel tracks are at a pitch of 0.84 um. The ring nodes now carry 6.1 to 8.9 fF (7.7 fF on average), and the lap is 4.57 ns at tt, 5.82 ns at ss and 4.38 ns at ff, measured by running `signoff run signoff/sense_ring.toml`.

With the supply straps described in the note Supply strap of the sensing ring, the signal tracks sit one pitch nearer the cells, and the lap is 4.41 ns at tt, 5.60 ns at ss and 4.23 ns at ff.
