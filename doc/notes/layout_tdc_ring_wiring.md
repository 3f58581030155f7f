# Wiring load of the drawn TDC ring

## What failed

The first drawn tdc_ring passed DRC and LVS, but its period with every cell enabled was 6.76 ns at tt on the extracted netlist, measured by running `signoff run signoff/tdc_ring.toml`. The schematic gives 2.77 ns at tt with its estimated wire loads, and the extracted netlist with every wire capacitor removed gives 1.82 ns. At 6.76 ns the LSB is about 106 ps, so the fast resolution would be near 0.67 C per LSB against the limit of 0.5 C.

The first compact slice (described below) passed DRC and LVS on its first run, but gave 5.59 ns at tt.

## Cause

In the first layout, every rail node carried 17.5 to 22.3 fF of wiring (19.5 fF on average) instead of the 2 fF estimate. The generated tdc_cell was one row of 14 devices, NMOS beside PMOS, 23 um wide in a 32.5 um slot. Each link ran a full slot in the block channel with the p and n rails side by side, and their coupling alone was about 5.5 fF. That coupling acts twice, because the two rails swing in opposite directions. In the extracted netlist each added fF of rail wiring adds about 0.25 ns to the period.

In the first compact slice, the two link tracks were neighbours in the middle channel and the outp and outn tracks were neighbours in both outer channels. Each rail still coupled 6.1 fF to its partner.

## Fix

tdc_ring is drawn from a compact slice, which holds one TDC cell, the taps of its two rails and, in cells 0 and 16, the clock inverter:

- Each column holds a PMOS above an NMOS from the kit's generators, with the first gates on one x. Gates are contacted towards a middle channel, and sources and drains towards two outer channels along the rails. Tracks are Metal2, columns Metal1, and the risers between channels Metal3.
- Two link tracks run to both edges of the slice, so neighbouring slices join by abutment. link_n carries inp on the left and outn on the right, and link_p carries inn and outp. This is the crossing of every link.
- The ring is folded in two rows, cells 0 to 15 above cells 31 to 16, which are turned by 180 degrees. A dummy slice sits at each row end. Each row end also has a lane for the turn of the rails: a nested loop on the right, and on the left the closing link, which crosses with a Metal3 riser under a Metal2 stub.
- The static nets (arm, enb, en and the tap output) run in the middle channel between the two link tracks. In the outer channels, outp and outn take the two outermost tracks.

Separating the rails brought the partner coupling from 6.1 to 1.6 fF and the period from 5.59 to 5.17 to 4.44 ns. The last step was the outer channels.

| figure | first layout | compact slice |
|---|---|---|
| slice pitch x height | 32.5 um slot | 15.51 x 17.64 um |
| block area | 15267 um2 | 10247 um2 |
| wiring per rail node (mean, min, max) | 19.5, 17.5, 22.3 fF | 13.1, 12.1, 16.3 fF |
| coupling between the two rails of a cell | about 5.5 fF | 1.6 fF (2.3 fF at the closing link) |
| period at tt, extracted | 6.76 ns | 4.44 ns |

All figures were measured by running `signoff run signoff/tdc_ring.toml` and `signoff extract signoff/tdc_ring.toml`, which end with DRC passed, LVS matched and the row ring_period passed. The row has little margin.

Most of what remains on each rail is ground capacitance to vdd and vss (about 4 to 7 fF), arm (up to 3.4 fF on the turns), the header and footer nodes, and the taps. The slice is 15.5 um wide rather than the 10 um aimed for, because the PMOS row holds eight separate generator devices with no shared diffusion between them. Further steps are:

- Share diffusion between devices.
- Move the header and its enable inverter into a second PMOS row.
- Shorten the turn loops, which give p15 16.3 fF and p31 15.1 fF against about 13 fF elsewhere.

## Turn lanes tried

The two turn links carry more wiring than the others, because each adds a riser between the rows to one slice of track: 20.1 um for the rail on link_n and 15.1 um for the rail on link_p. The riser's length is twice the height of the middle channel above the vss rail that the rows share, so it is set by the slice. Three lane layouts were drawn and extracted in a copy of the project, each with DRC count 0 in Magic, by running `signoff extract signoff/tdc_ring.toml` and summing every capacitor on each rail node. The ordinary links carry 13.76 fF on the rail beside arm and 12.08 fF on the other.

| lane layout | p15 | n15 | p31 | n31 |
|---|---|---|---|---|
| drawn: rails' risers 1.1 um apart on Metal3, arm's riser between them on the right | 16.29 | 13.44 | 15.14 | 13.95 |
| rails' risers on Metal5 and 2.2 um apart, arm's riser on Metal3 2.2 um outside the loop | 16.35 | 13.33 | 15.00 | 13.97 |
| the same on Metal3 | 16.17 | 13.13 | 14.83 | 13.83 |
| arm's riser innermost, the rails' risers at 1.65 and 3.85 um on Metal3 | 15.79 | 13.66 | 14.83 | 13.83 |

Metal5 gave no gain, because the via stacks and their Metal3 and Metal4 pads add what the higher metal saves. Separating the rails took 0.4 fF of coupling between partners out but put it back as capacitance to the substrate on the longer stubs, and moving arm's riser away from the rails took arm's coupling out but lengthened the other stubs. At best the mean of a turn cell's two rails fell from 1.95 to 1.73 fF above the mean of an ordinary cell, and 1.4 fF of it is the riser's capacitance to the substrate. The drawing stays as it was: the best of the three took 0.2 of the 1.9 fF off a turn cell, which would not have moved the turn links into the range of the others. Matching the turns needs a slice whose link tracks lie near the row boundary, or a turn that runs through the slices of cells 15, 16, 31 and 0 instead of a lane; neither is drawn, and layout_tdc_ring stays on the pending list.
