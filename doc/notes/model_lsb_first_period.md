# First TDC period of the model's LSB run

## What failed

The first cut of the model's LSB run stopped at the second clka rise and timed the period from the first rise to the second. At typical and 25 C, with a 10 ps trapezoidal step (ngspice by hand on the header of a `signoff sim` run, blocks extracted), it read 73.349 ps, 0.8 % below the 73.936 ps of the next period, and the same 0.8 % when the run started from the operating point instead of uic (4.692 against 4.731 ns).

## Cause

The ring starts on the enable edge, and the start rings through the first cells, as in lap 1 of the dnl bins (note on the start of lap 1). The first clka rise comes 0.8 ns after the enable edge, so the first period holds most of that start. A conversion lasts about 16 TDC periods in fast mode, so the start is a small part of any code, and the LSB of the model is the steady period over 64.

## Fix

The run times the period between the second and third clka falls, half a period after the start has left the ring, and stops at the third fall. At typical it reads 73.891 ps at 25 C and 75.826 ps at 100 C, within 0.06 % of the period between the second and third rises, and it stops about 2 ns earlier.
