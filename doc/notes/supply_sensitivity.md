# Supply sensitivity of the reading

## What failed

The supply bench at the typical corner gave 213 C/V against the stretch row's 10 C/V. At 1.14 and 1.26 V (25 C) the lap time of the sensing ring fell from 4.34 to 3.76 ns (13 %), while the TDC LSB fell from 48.2 to 39.4 ps (18 %). The lap-to-LSB ratio therefore rose by about 50 %/V, against 0.23 %/K from 20 to 30 C.

## Cause

The two rings do not move alike with supply. The sensing ring has long-channel nmos devices whose current goes nearly with the square of the overdrive, and the TDC cells are short-channel stacks that are closer to velocity saturation, so their delays have different supply exponents. The ratio cancels the first-order supply term only when both rings share one exponent.

## Fix

None yet. The stretch row gates nothing, and supply tracking is later work. Matching the two rings' supply exponents (for example a sensing cell with a stack like the TDC cell's, or a TDC cell with a longer channel) would trade against the tempco difference that sets the resolution.
