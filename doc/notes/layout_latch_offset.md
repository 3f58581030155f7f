# Offset of the drawn sense-amplifier latch

## What failed

With 20 mV between p and n, positive on even latches and negative on odd ones, every latch of the first drawn latch_bank returned 1 at tt, ss and ff (16 of 32 right). At tt that extracted bank still returned 16 of 32 with 50 mV and all 32 with 100 mV, while the schematic returned all 32 with 20 mV. Each latch also took a 32.6 um slot, twice the 15.51 um TDC slice, so no latch could sit under its TDC cell.

## Cause

The latch came from the generic one-row generator, and its wiring loaded the two sides differently. In the extracted netlist outn coupled 2.08 fF to x1 while outp coupled 0.30 fF to x2, and x2 coupled 1.35 fF to the strobe while x1 coupled 0.20 fF. The rising strobe held x2 up and the falling x1 pulled outn down, so outn won until the input was between 50 and 100 mV. Placing the devices in a symmetric order about the tail (xm1) did not help, because the channel tracks were still packed in an order with no symmetry.

## Fix

The latch is now a compact slice of its own (draw_latch_slice in layout/draw_core.tcl), 13.42 um wide and 8.27 um high, placed at the 15.51 um pitch of the TDC slice. The bank keeps the order of the ring, latches 0 to 15 above 31 to 16, so latch i lies under TDC cell i. The slice is mirror-symmetric about the tail device:

- The input pair, both cross-coupled pairs and the clocked PMOS are placed as mirror images about xm1. The two clocked PMOS of a side (xm8 with xm10, xm9 with xm11) are one two-finger device around their shared vdd contact.
- x1 and x2, and outn and outp, run on mirrored tracks and risers. In the middle channel outn and outp lie between q and qb, so each has the same kind of neighbour.
- The strobe reaches the clocked gates on a Metal4 column on the axis, so it crosses the tracks of both sides at the same place.
- p and n leave the slice at mirrored places between two vss shields, with q opposite arm, and both drop to the same track of the block channel, so their wires have equal lengths.

The output latch (xm12 to xm21) is not symmetric in the schematic. Its outn devices (xm12, xm14) are placed as mirror images of its outp devices (xm16, xm19).

The extracted wiring of latch 5 is given below (`signoff extract signoff/latch_bank.toml`, build/extracted/latch_bank.spice). Over all 32 latches the two sides differ by at most 0.006 fF on x1 and x2, 0.024 fF on outn and outp, and 0.027 fF on p and n.

| wiring | left side | right side |
|---|---|---|
| total on x1, x2 | 1.747 fF | 1.751 fF |
| x1 to strobe, x2 to strobe | 0.254 fF | 0.254 fF |
| outn to x1, outp to x2 | 0.218 fF | 0.219 fF |
| total on outn, outp | 5.166 fF | 5.149 fF |
| outn to strobe, outp to strobe | 0.046 fF | 0.044 fF |
| total on p, n | 1.251 fF | 1.252 fF |
| p to strobe, n to strobe | 0.400 fF | 0.398 fF |

The input was lowered in copies of benches/layout_latch_bank.sp, each run with `signoff sim signoff/latch_bank.toml resolve --corner C` (add `--schematic` for the schematic rows). The table gives the latches that returned the right sign, of 32.

| input | tt | ss | ff |
|---|---|---|---|
| 20 mV, extracted | 32 | 32 | 32 |
| 10 mV, extracted | 32 | 32 | 32 |
| 8 mV, extracted | 32 | 32 | 16 |
| 6 mV, extracted | 32 | 32 | 16 |
| 4 mV, extracted | 31 | 32 | 16 |
| 2 mV, extracted | 16 | 32 | 16 |
| 20 mV, schematic | 32 | 32 | 32 |
| 10 mV, schematic | 16 | 32 | 16 |

The smallest input that every latch resolves at tt, ss and ff is 10 mV, and ff sets it. The schematic itself misses 10 mV at tt and ff, so the offset that remains belongs to the circuit rather than to the wiring. Note that its output latch loads outp with a 1.26 um NMOS (xm19) and outn with a 0.84 um one (xm14).

The bench and the row in signoff/latch_bank.toml now apply 20 mV, and `signoff run signoff/latch_bank.toml` passes with DRC and LVS clean. With the new latch, the dnl bench at typical (`signoff sim signoff/thermometer.toml dnl --corner typical --samples 0`, tdc_ring and latch_bank extracted) gave freeze_errors 0, worst_lsb 0.049 and t_lsb_ps 74.17.

## In the tdc block

Each latch now stands upside down on the row's outer side of its own TDC cell in the tdc block, so its vdd rail meets the cell's. Its inputs rise from xm2 and xm3 on Metal4 through the slice, at mirrored places, straight to the cell's output columns, and the vss shields beside the old bottom exits are gone with those exits. Strobe, arm and q leave through the outer edge to a channel beyond the latch. The 20 mV check moved with it into signoff/thermometer.toml as the project row latch_resolution on the extracted block at typical, slow and fast, with the rails of the disabled cells set by sources on the block's p and n pins. Every latch returned the right sign at all three corners (`signoff sim signoff/thermometer.toml latch_resolve --corner typical,slow,fast --samples 0`).
