# Stop level of the conversion decks

## What failed

In `make corners`, every conversion at ss and at sf with a 1.32 V supply printed converted = 0, at all five temperatures, although each one printed a plausible raw code, done in order, and a conversion time.

## Cause

The decks stopped when v(converted) rose above 0.6 V and then judged converted against half the supply. At 1.32 V half the supply is 0.66 V, so a last time point between 0.6 and 0.66 V on the bridge's 10 ps edge read as not converted. Whether the last point fell there depended on the step sizes, so other corners at 1.32 V passed, the fast corner of the sign-off among them. The fault was in the measurement, not in the circuit.

## Fix

The decks now stop at 0.9 V, above half of every supply that they run at and below the lowest supply of 1.08 V. Two of the conversions that had failed (ss at 25 C and sf at 0 C, both at 1.32 V) converted with the new level and the same codes, 1390 and 1446 (signoff sim of the convert bench at those points, schematic). The runs are in doc/runs.md.
