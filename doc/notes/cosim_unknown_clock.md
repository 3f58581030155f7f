# Unknown clk in the co-simulated sequencer

## What failed

In the mismatch run at the slow corner, some conversions started at 105 ns and others at 205 ns, and in the nominal slow run arm and start rose at the same clk edge. The sequencer raises start one clk cycle after arm, so the two should never rise together.

## Cause

An adc bridge gives x while its input lies between in_low and in_high. When a time point lands inside that band on a clk edge, the wrapper sees clk go 0, x, 1. In Verilog both 0 to x and x to 1 are rising edges, so the sequencer stepped twice on one clk edge (Icarus printed clk = x at 105.040 ns and clk = 1 at 105.060 ns). Whether a time point lands in the band depends on the step sizes, so the fault came and went with the seed and the solver.

## Fix

The bench wrapper keeps clk at its last known level, so an x between two levels is not an edge. With this change the nominal slow deck raised arm at 105.08 ns and start at 205.06 ns (ngspice on the deck that make mc wrote, with the new wrapper, schematic), and every one of the 30 samples of the next `make mc` started at 205.13 ns. The d_cosim check in tests/test_logic.py now also runs with a 20 ns clk edge, which puts time points inside the band, and needs start exactly one period after arm. It fails with the old wrapper and passes with the new one.
