# Run time of the whole-circuit conversion

## What failed

The first convert deck at the typical corner had not finished after the bench's 20 minutes. A run of 60 ns of idle core, before arm rises, took 18 s for 264 time points, so each Newton iteration of the core (about 2,600 PSP devices, 9,292 equations) costs about 19 ms, nearly all of it in the device load.

## Cause

Three settings multiplied the time points.

- `tran 10p 1.5u` lets ngspice take no step longer than 10 ps, so even the idle parts of the run needed 150,000 points.
- Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, which tightens the truncation error of both rings.
- reltol of 1e-4 gave 10,356 points for the first 300 ns, against 2,345 with the default of 1e-3 (714 s against 210 s).

The operating point also took about 2.5 minutes, because gmin stepping fails on the rings and only source stepping converges.

## Fix

- The conversion decks use `tran 1n 1.5u uic` and stop when the controller flags the conversion as captured. The truncation error sets the step while the rings run.
- `set xtrtol=7` keeps the SPICE default of trtol with the bridges present.
- The whole-circuit decks run at the default reltol. The dnl bench keeps a 5 ps step, because its bins are differences of crossing times.
- The run starts from uic. arm is low from t = 0, so every counter, latch, flip-flop and TDC cell is held in reset until the first clk edge after power-up.

## Solver

A later profile of the typical convert deck (`rusage all` on the deck that signoff sim wrote, schematic) gave 2,798 accepted time points and 12,857 Newton iterations, 92 % of the time in the device load and 4 % in the factorisation. abstol of 1e-10 and vntol of 1e-5 did not change the iteration count. KLU in place of Sparse 1.3 cut the same deck from 235 s to 208 s with the same code and conversion time, so the configuration's options are `method=gear klu`. The trapezoidal method stopped at the typical corner with a time step too small 0.7 ns after arm rose, and is not used.
