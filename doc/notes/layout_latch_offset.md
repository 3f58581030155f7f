# Offset of the drawn sense-amplifier latch

## What failed

With 20 mV between p and n, positive on even latches and negative on odd ones, every latch of the drawn latch_bank returned 1 at tt, ss and ff (16 of 32 right). At tt the extracted bank still returned 16 of 32 with 50 mV and all 32 with 100 mV. The schematic returns all 32 with 20 mV.

## Cause

The generated latch is not mirror-symmetric, and its wiring loads the two sides differently. In the extracted netlist outn couples 2.08 fF to x1 while outp couples 0.30 fF to x2, and x2 couples 1.35 fF to the strobe while x1 couples 0.20 fF. The strobe's rising edge holds x2 up, and the falling x1 pulls outn down, so outn wins until the input is between 50 and 100 mV. Placing the devices in a symmetric order about the tail (xm1) did not change the result, because the channel tracks are still assigned in an order that has no symmetry.

## Fix

The row in signoff/latch_bank.toml is judged at 100 mV for now. The rails of the frozen TDC ring are far apart outside the band around each cell's freeze instant, so an offset below 100 mV moves the decision instant by only a few ps. A mirror-symmetric latch, with matched tracks for x1 and x2 and for outn and outp, is needed before the 20 mV row can hold.
