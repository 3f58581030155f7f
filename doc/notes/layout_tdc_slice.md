# Shared diffusion in the TDC slice

## What failed

The slice of the tdc block was a row of kit-generator devices, one PMOS over one NMOS in each column, with no shared diffusion. It was 15.51 um wide and 17.64 um high. Each rail carried 13.9 to 15.0 fF of extracted wiring in the block, its drop to the latch included, and the turn cells 15, 16, 31 and 0 carried up to 17.6 fF. The ring's period with every cell enabled was 4.94 ns at tt on the extracted block, against 4.5 ns for the row ring_period and 3.97 ns for the LSB of 62 ps that the Architecture sets in its section Budgets (8 fF a rail).

## Cause

Most of the wiring was inside the cell. A rail ran 80 to 90 um of conductor through ten separate PMOS devices and two outer channels of tracks. Its largest neighbours on p4 were vss (2.6 fF), vdd (2.3 fF), its partner n4 (1.9 fF), the header node hp (1.7 fF) and its own tap output (1.3 fF).

## Fix

The slice is now drawn from Magic's own layers (draw_slice in layout/draw_core.tcl) at the pitch of the latch, 13.42 um wide and 9.20 um high:

- The header and both input PMOS share one strip of 2.52 um fingers in the order outp, inp, hp, four header gates (hp and vdd between them), inn, outn. The footer and both input NMOS share a strip of 1.26 um fingers in the same order, so each rail ends both strips. In cells/tdc_cell.sch M5 and M7 now have one finger, M4 four and M1 one. W and L are unchanged.
- Gates shared by a PMOS and an NMOS (both inputs, the keepers, the taps and both inverters) cross the 1.64 um gap between the strips. The header gates meet on a poly bar above the PMOS strip, and the footer gates on a bar below the NMOS strip, which also carries en from the enable inverter.
- The keepers branch off the outn contact of both strips as 0.15 um channels. The reset and its dummy share the keepers' outp contact, and the taps and the clock inverter stand beyond them.
- link_p (Metal2, inn on the left and outp on the right) and link_n (Metal3, inp and outn) run edge to edge 1.0 and 1.6 um above the shared vss edge of the rows. The first stretch of outp and a local stretch of outn stay in the gap. arm runs on Metal2 near the vdd rail, away from both links.
- Each latch input drops on Metal4 to the top of its output's Metal1 column, 0.35 um above the PMOS strip.
- A dummy slice keeps the same diffusion and gates, with every PMOS terminal on vdd and every NMOS terminal on vss, and cuts the shared gates in the gap.

| figure | generator slice | shared diffusion |
|---|---|---|
| slice pitch x height | 15.51 x 17.64 um | 13.42 x 9.20 um |
| block area | 15931 um2 | 9662 um2 |
| rail wiring, mean (min, max) | 14.6 (13.9, 17.6) fF | 5.8 (5.3, 6.3) fF |
| coupling between a cell's two rails | 1.87 fF | 0.84 fF (1.16 fF at the closing link) |
| period at tt | 4.94 ns | 3.19 ns at the old sizes, 3.76 ns at the final sizes |

Both periods come from the extracted tdc block, row ring_period of `signoff run signoff/tdc.toml` (4.94 ns on b7028b8, 3.19 ns on d0859b2, which ends with DRC, LVS, pex and both spec rows passed). `make layout` ends with Magic's DRC count at 0, and `make layout rules` finds no LU.b or wide-line violation.

## Sizing

At 3.19 ns the LSB was 50 ps, well inside the budget of 62 ps, and a whole conversion would have simulated about 24 % more TDC transitions than at 3.97 ns, each at about one accepted time point. The ring is sized for the resolution margin and not beyond, so both strips were narrowed with every ratio kept: the PMOS fingers from 2.52 to 1.92 um (M1, M5 and M7 1.92 um, M3 7.68 um) and the NMOS fingers from 1.26 to 0.96 um (M2, M6 and M8 0.96 um, M4 3.84 um). The strips keep their edge nearest the gap, so the slice stays 9.20 um high. `signoff run signoff/tdc.toml` gave these periods at tt, each run ending with DRC, LVS and pex passed.

| strip fingers, PMOS and NMOS | period at tt | LSB |
|---|---|---|
| 2.52 and 1.26 um | 3.19 ns | 49.9 ps |
| 1.82 and 0.91 um | 3.90 ns | 60.9 ps |
| 1.92 and 0.96 um (kept) | 3.76 ns | 58.8 ps |

The kept sizes leave 5 % to the budget of 62 ps for the wiring around the block in the core.

## Rail loads by cell

Each figure is the sum of the C lines on the rail in the extracted tdc block with the final device sizes (below), the latch input included, from `signoff run signoff/tdc.toml`. In even cells p is outp and n is outn, and odd cells swap them. An outp rail carries 6.1 fF and an outn rail 5.3 fF, because outp runs a second stretch in the gap and its link_p lies closer to the vss rail. Every cell drives one rail of each kind, so every cell sees the same pair of loads.

| cell | p | n | p to n | cell | p | n | p to n |
|---|---|---|---|---|---|---|---|
| 0 | 6.16 | 5.26 | 0.84 | 1 | 5.26 | 6.13 | 0.84 |
| 2 | 6.14 | 5.25 | 0.84 | 3 | 5.26 | 6.13 | 0.84 |
| 4 | 6.14 | 5.25 | 0.84 | 5 | 5.26 | 6.13 | 0.84 |
| 6 | 6.14 | 5.25 | 0.84 | 7 | 5.26 | 6.13 | 0.84 |
| 8 | 6.14 | 5.25 | 0.84 | 9 | 5.26 | 6.13 | 0.84 |
| 10 | 6.14 | 5.25 | 0.84 | 11 | 5.26 | 6.13 | 0.84 |
| 12 | 6.14 | 5.25 | 0.84 | 13 | 5.26 | 6.13 | 0.84 |
| 14 | 6.14 | 5.25 | 0.84 | 15 | 5.44 | 6.21 | 0.93 |
| 16 | 6.16 | 5.26 | 0.84 | 17 | 5.26 | 6.13 | 0.84 |
| 18 | 6.14 | 5.25 | 0.84 | 19 | 5.26 | 6.13 | 0.84 |
| 20 | 6.14 | 5.25 | 0.84 | 21 | 5.26 | 6.13 | 0.84 |
| 22 | 6.14 | 5.25 | 0.84 | 23 | 5.26 | 6.13 | 0.84 |
| 24 | 6.14 | 5.25 | 0.84 | 25 | 5.26 | 6.13 | 0.84 |
| 26 | 6.14 | 5.25 | 0.84 | 27 | 5.26 | 6.13 | 0.84 |
| 28 | 6.14 | 5.25 | 0.84 | 29 | 5.26 | 6.13 | 0.84 |
| 30 | 6.14 | 5.25 | 0.84 | 31 | 5.90 | 6.23 | 1.16 |

The turn links are p15 and n15, and the closing links p31 and n31. With these loads the dnl deck's worst bin at typical without mismatch is 0.029 LSB in a 1 ps gear run (`make dnl_step`, note on the time step of the dnl deck), against 0.049 LSB on the generator slice. On an ordinary outp rail the largest neighbours are vss (2.42 fF), n4 (0.84 fF), vdd (0.76 fF), hp (0.32 fF) and a rail of the other row (0.22 fF).

## Turn and closing links

The turn and closing links rise on Metal3 inside the end slices at 0.35 and 0.95 um from the row ends. The table gives each link's excess over an ordinary rail of the same output, from `signoff run signoff/tdc.toml --only lvs,pex` on each drawing (Magic's DRC count 0 on all of them).

| drawing | p15 | n15 | p31 | n31 | ordinary outn, outp |
|---|---|---|---|---|---|
| link_n on Metal2 in the gap at 4.35 um, Metal3 risers (571c25d, 3.11 ns) | +0.85 | +0.21 | +1.07 | +0.20 | 4.69, 6.05 fF |
| link_n on Metal3 at 1.6 um, Metal3 risers | +0.37 | +0.23 | +0.68 | +0.21 | 5.34, 6.21 fF |
| the same, each half of a riser on its own link's layer (d0859b2, 3.19 ns) | +0.18 | +0.07 | +0.60 | +0.13 | 5.34, 6.21 fF |
| links at 1.2 and 1.8 um | +0.23 | +0.14 | +0.56 | +0.24 | 5.28, 6.00 fF |
| links at 1.4 and 2.0 um | +0.27 | +0.20 | +0.56 | +0.31 | 5.23, 5.86 fF |

With link_n in the gap, the riser of every outn turn was 8.7 um long. Bringing link_n down beside link_p on another layer shortened it to 3.2 um and cost each outn rail 0.65 fF. Splitting each riser at the rows' boundary, so that the two risers of an end never run side by side on one layer, took a further 0.08 to 0.19 fF off every turn and closing link.

At the final sizes p15 is 0.18 fF, n15 0.07 fF, p31 0.64 fF and n31 0.09 fF above an ordinary rail of the same output. p31 stays 0.14 fF above the aim of 0.5 fF. Every other link feeds outn to inp, but at the closing link outn of cell 31 feeds inn of cell 0, so p31 carries the stretch of link_p that runs beside the vss rail, while n31 carries the lighter stretch of link_n. Raising both links made every ordinary rail lighter and the ring faster, but left p31 at 0.56 fF over its ordinary rail. The links stay at 1.0 and 1.6 um. At about 2.7 ps of delay per fF on a rail, the 0.6 fF on p31 moves one bin by about 0.03 LSB.
