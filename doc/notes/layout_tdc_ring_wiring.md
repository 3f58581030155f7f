# Wiring load of the drawn TDC ring

## What failed

The drawn tdc_ring passes DRC and LVS, but its period with every cell enabled is 6.76 ns at tt, 10.88 ns at ss and 4.77 ns at ff on the extracted netlist, measured by running `signoff run signoff/tdc_ring.toml`. The schematic gives 2.77 ns at tt with its estimated wire loads, and the extracted netlist with every wire capacitor removed gives 1.82 ns at tt. At 6.76 ns the LSB is about 106 ps, so the fast resolution would be near 0.67 C per LSB against the limit of 0.5 C.

## Cause

Every rail node carries 17.5 to 22.3 fF of wiring (19.5 fF on average) instead of the 2 fF estimate. The generated tdc_cell is one row of 14 devices, NMOS beside PMOS, 23 um wide, and a slot with its two taps is 32.5 um wide. Each link therefore runs a full slot in the block channel, and each of its ends brings six to eight source, drain and gate columns down through the channel. The p and n rails of a link run side by side, and their coupling alone is about 5.5 fF, which acts twice because the two rails swing in opposite directions. In the extracted netlist, each added fF of rail wiring adds about 0.25 ns to the period.

Two changes were tried. Joining the port columns of a cell on tracks inside the cell (one column leaving the cell for each port) gave 6.93 ns at tt, which is worse because the joined outp and outn tracks couple inside the cell. Placing the rail devices of the cell together where the N and P rows meet gave 6.71 ns instead of 6.85 ns (all three at a 5 ps step). The second change is kept.

## Fix

Not fixed yet. The ring needs a compact cell, with the PMOS above the NMOS, shared diffusion and a slot of about 10 um, so that a link is about as long as a cell and carries a few fF. The generator's single row of devices can't reach that. Until then, tdc_ring keeps its schematic with wire loads in the models configuration, and its row in signoff/tdc_ring.toml (period at most 4.5 ns at typical, which keeps the fast resolution within its limit) fails.
