# Read time of the latches in the freeze check

## What failed

In the first freeze sweep the slow corner (ss, 1.08 V, 0 C) read every latch as 0 and counted 15 to 17 errors in every step.

## Cause

The word was read 300 ps after the strobe. At the slow corner the latches resolve 410 ps after it, against 250 ps at typical and 180 ps at fast. In every corner that is 8 to 10 % of the ring period.

## Fix

The word is read a fifth of a ring period after the strobe (0.56 ns at typical, 0.87 ns at slow), where the latches have resolved with about twice their delay to spare. Measured by running the slow sweep again, where every word outside the band then matched.
