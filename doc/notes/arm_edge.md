# Edge of arm in the core

## What failed

Mismatch runs at the slow corner (ss, 1.08 V, 0 C) stopped with `Timestep too small` in one or two of 30 seeds. With Sparse 1.3 it was seed 27, 1 ns after arm rose. With KLU it was seeds 13 and 19, 0.86 ns after the clk edge at which the controller drops arm after the capture. The codes had already been captured in the second case, but the runs failed.

## Cause

arm went from the controller's output cell (sg13g2_buf_2 in the benches) straight to the reset inputs of the TDC cells, latches, coarse counters, lap counter, reference gate and done flag, over a hundred cells in all. Its edge at the core took 1.1 ns from 10 % to 90 % at tt (convert deck to 108 ns, schematic), and longer at the slow corner. Every stop fell inside that edge, while the resets of the whole core were half released together.

## Fix

The core buffers arm itself, with a tdc_leaf inverter and a tdc_buf driver, so every reset sees a sharp edge and the controller's output sees one small gate. With this change, seeds 13 and 19 at the slow corner converted (raw codes 1129 and 1122, 86.5 and 86.3 ns, ngspice on the decks that `make mc` wrote, with the buffer added in the deck's core, schematic).

At the slow corner one tdc_buf still gave arm_core an edge of about 0.8 ns, and mismatch runs stopped again, so four now drive it in parallel (see the note on arm at the first clk edge).
