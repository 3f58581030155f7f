# Kit deck and own measurement of LU.b and wide-line spacing

## What failed

The kit's KLayout DRC deck passed two small layouts that break the rules as the specification words them:

| layout | kit deck (tables latchup and metal1) | own measurement |
|---|---|---|
| N+ Activ from 19.5 to 21.5 um beside a substrate tie | no violation | lu_b_worst_um = 21.5, one LU.b violation |
| Metal1 U shape with 0.5 um arms and a 0.2 um notch, 4.8 um deep | no violation | one M1.e violation, space 0.200 um over a run of 4.800 um |

Both were run with `run_drc.py --table=latchup --table=metal1 --mp=1 --no_density` and with `python3 -m fundelaythermometer.layout_rules` on the same GDS.

## Cause

The deck grows the substrate ties by 20 um and flags an N+ area only when no part of it touches that grown tie, so an area with one end within reach passes. The specification asks that every part of N+ lies within 20 um.

The deck checks the wide-line space between Metal1 and its own wide part with shielding on. Inside one polygon the polygon's own edges shield the notch, so a notch beside a wide arm is never measured.

## Fix

The own measurement checks every point of N+ (bisection on a Euclidean grow of the ties) and takes the wide-line space from the space and notch check of the whole metal, keeping the pairs whose run lies on a wide part. Both cases are in the tests, so the measurement is stricter than the deck there and agrees with it elsewhere. On sense_ring and tdc_ring the deck and the measurement both found no violation.
