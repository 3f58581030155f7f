# Wires between the drawn and the schematic blocks

## What failed

The nets between the drawn blocks and the rest of the core carried no wire load or a guess. The phase rails p0..p31 and n0..n31 ran 43 to 54 um from each TDC cell to its latch in the floorplan of that time, 6.5 to 8 fF at the extracted 0.15 fF/um, and no netlist held them. clka and clkb had no load, and the enable leaves 2 fF on branches that span 124 um. Adding 5 fF to every rail moved the TDC period from 4.44 to 5.30 ns, so the fast resolution of 0.445 C per LSB held only because those wires were missing.

## Cause

The TDC ring and its latch bank were two drawn blocks, and the wires between them belonged to neither drawing. The estimates of the schematic blocks came from before the blocks were drawn.

## Fix

The TDC ring and its latches are one drawn block, tdc, so every rail's path to its latch is extracted with the block (note on shared diffusion in the TDC slice). Every remaining net between a drawn block and a schematic block carries a wire load in the netlists: its length in the floorplan below at 0.15 fF/um, the extracted figure of the block's own rails, with the length beside it.

The floorplan that the drawing implies:

- The tdc block, 246 x 39 um, with its two rows meeting at y = 0. The enable inputs lie 1.4 um either side of that line, the strobe leaves and the q pins on the long edges, clka in cell 0 at the left end and clkb in cell 16 at the right end, and arm in a column past the right end.
- A strip 10 um high along each long edge holds pulse_select's branch and leaf buffers, each leaf above or below its own slice and each branch buffer in the middle of its quarter row.
- The sensing ring lies above the upper strip, with its ports at its left end.
- Counter B stands past the right end of the block, next to clkb.
- The rest of the schematic blocks (arm buffer, launch gate, lap counter, pulse former, reference gate, the select gates and trunk of pulse_select, strobe_done, the strobe tree and counter A) sit in a logic column left of the block.

| net | from, to | length | load | where |
|---|---|---|---|---|
| en0..en31 | leaf buffer in the strip, enable track of the cell | 20 um | 3 fF | tdc_wires |
| branch_b0..3 | across the eight leaves of a quarter row | 95 um | 14.3 fF | pulse_select |
| tdc_enable | logic column, along both strips to the four branch buffers | 400 um | 60 fF | pulse_select |
| strobe0, strobe1 | strobe tree at the left end, channel of each row | 23 um | 3.5 fF | tdc_wires |
| clka | clock inverter of cell 0, counter A | 42 um | 6.3 fF | tdc_wires |
| clkb | clock inverter of cell 16, counter B | 39 um | 5.9 fF | tdc_wires |
| q0..q31 | q pin on the block's edge, across the strip to the core's edge | 12 um | 1.8 fF | tdc_wires |
| arm_core | logic column, the arm column past the tdc block and the logic column's blocks | 292 um | 44 fF | core |
| launch | launch gate, sensing ring's start, pulse former and reference gate | 30 um | 4.5 fF | sense_wires |
| stop | lap counter, pulse former and sensing ring's stop | 25 um | 3.8 fF | sense_wires |
| close | sensing ring's close, lap counter | 55 um | 8.3 fF | sense_wires |

tdc_wires and sense_wires are subcircuits of their own, so the core and every deck that runs those blocks alone (the dnl deck, the TDC LSB run, the lap and width runs of the model and of the resolution and supply benches) carry the same loads. sensepulse and refpulse run inside the logic column and keep 3 fF each in the core, and the width run carries sensepulse's load and the reference gate's input on launch as in the core.
