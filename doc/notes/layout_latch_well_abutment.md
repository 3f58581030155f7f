# Wells of abutting latches

## What failed

With the TDC slice at the pitch of the latch (13.42 um), the latches of neighbouring slices abut. Magic's DRC on the tdc block then counted 52 N-well spacing errors (NW.b, 0.62 um) in the latch rows.

## Cause

The latch slice's own well ends 0.35 um inside its left edge, and the well of its rightmost PMOS ends 0.19 um inside its right edge. Even slices stand upright and odd ones are turned by 180 degrees, so the wells of two neighbouring latches come 0.38 to 0.54 um apart. At the former pitch of 15.51 um the gap was 2.09 um wider.

## Fix

Each unit of the block (draw_tdc_unit in layout/draw_core.tcl) draws a well across its full width over the latch's well band, so the wells of all latches in a row merge. The band is read from the drawn latch cell rather than written into the unit, so it follows any change to the latch. Both wells are on vdd and the band holds no N diffusion, and Magic's DRC count is 0 again.
