# tdc_cell delay

## What failed

The cell was planned at 37 ps. With two separate tristate inverters, each with its own header and footer at the input width, the ring gave 123 ps at the inverter sizes and levelled out near 55 ps however wide the cell was made. Unloaded it still gave 43 to 52 ps.

## Cause

The tristate has a stack of two devices in each pull path, and its own input and drain capacitance grow with its width, so widening the cell only approaches a floor set by the stack. The measured 27 ps of an inverter ring has no stack and no keeper.

## Fix

One header and one footer are shared by both tristates of a cell, at four times the input widths. Only one rail rises at a time, so the rising rail sees the whole header. With input devices of 2.52/1.26 um the cell delay is 43.3 ps at tt, 1.2 V, 25 C with its real loads (period 2.77 ns). Wider input devices (3.36/1.68 um with a 13.44 um header) reach about 41 ps and double the enable load. We keep 43 ps, so the TDC LSB is 17 % longer than planned.
