# Time step too small as arm rises on the first clk edge

## What failed

In the whole CI run of d0e5b5e, mismatch samples 23 and 29 at the slow corner stopped with a time step too small at 10.73 and 10.90 ns, 0.7 to 0.9 ns after arm rose on the first clk edge. The other 28 samples converted, with codes 753 to 765.

## Attempts

1. A later first clk edge (40 ns in place of 10 ns), so that the core has settled from the uic start before arm rises. Samples 23 and 29 then converted, but samples 12 and 18 stopped in the same way at 40.71 and 40.69 ns (`signoff sim` of the convert bench at the slow corner, 30 samples, drawn blocks extracted). Sample 12 stopped at the same instant in three runs of its deck.
2. Tolerances on the deck of sample 12: itl4 = 30 and 100 and gmin = 1e-10 stopped at the same instant. abstol = 1e-10 or vntol = 1e-5 ran through sample 12 (code 762), but sample 18 still stopped with either. They only move the time points.
3. The arm edge. In the waveforms of sample 18 up to the stop, arm_core rose at about 1 V/ns: 0.19 V at 40.39 ns, 0.52 V at 40.69 ns, from one tdc_buf (PMOS 6.72 um) into about 1.3 pF. Every reset input of the core sat near half the supply together for several hundred ps, which is where each stop fell. The note on the arm edge had added that buffer for the same symptom, but one stage was not enough at the slow corner.

## Cause

The reset net arm_core carries the reset inputs of the TDC ring, the latch bank, both coarse counters, the lap counter, the reference gate and the done flag. One tdc_buf drove it with an edge of about 0.8 ns at ss, 1.08 V, 0 C.

## Fix

Four tdc_buf cells drive arm_core in parallel, and the tdc_leaf inverter drives their inputs. The decks of samples 1, 5, 12, 18, 23 and 29 with this change converted (codes 755 to 762, 100.3 to 100.8 ns), at the default tolerances. The later first clk edge stays, since it costs a few idle time points. The whole mismatch run at the slow corner with the change is recorded in doc/runs.md.
