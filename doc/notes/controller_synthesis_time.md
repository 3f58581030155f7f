# Synthesis time of the controller

## What failed

The stock flow spent 402 s in Yosys on the controller, 99 % of it in ABC, and mapped it to 5,108 cells (60,149 um2).

## Cause

The flow maps every adder and comparator with its Kogge-Stone carry map before ABC. On the calibration's 18 x 20 bit signed multiplier, the divider's subtractor and the decoder's comparisons this gave ABC a netlist that took about five minutes to map. Plain `synth -flatten` of the same RTL takes 4 s.

## Fix

`SYNTH_OPERATIONS_ARGS = -booth` replaces the stock carry map with Booth recoding of the multiplier, and `ABC_AREA = 1` maps for area, because every path has more than 70 ns of setup slack at 10 MHz. Synthesis takes 8 s and gives 3,969 cells (46,253 um2).

A separate 0.5 ns clock uncertainty that the constraints first applied to hold as well as setup made the hold repair insert 617 delay cells. The uncertainty is now 0.5 ns for setup and 0.05 ns for hold, and the flow's own hold margin is 0.1 ns.
