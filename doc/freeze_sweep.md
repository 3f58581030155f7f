# Freeze sweep of the TDC

The freeze sweep runs the dnl deck itself, as `signoff sim signoff/thermometer.toml dnl` writes it for the corner with the drawn blocks extracted, with the seeded draw of the pulse end replaced by a fixed fraction of a ring period. Each run therefore has the circuit, the time step, the strobe and read timing, and the freeze check of the dnl bench. The pulse ends after one lap and the first nine cells of the next, and the word is read from the latches a fifth of a ring period after the strobe.

Every step is a period over the number of steps, stretched by a 64th. The freeze thus walks through the codes, and over the whole sweep also through one cell in steps of a cell over the number of steps, so the last crossing of the switching cell is seen at as many offsets from its own enable fall as there are steps.

For each step the sweep prints the latched word, its position p by the decoder's rule, the errors that the deck counted and that the script counts again from the deck's measures, the cells left out, and the cell whose last crossing lies nearest its own enable fall with its rail swing at the strobe. For each corner it then prints the offsets, in LSB of the run, of every last crossing after the own enable fall, of every cell that latched other than its crossings predict, and of every cell that crossed before the fall and stood short of full swing at the strobe. A corner fails on a run without a result, on any error, on a count that differs from the deck's, and when p does not advance by the expected number of codes.

## Band of the dnl deck

The cell that is switching when its own enable falls keeps moving and can cross after the fall. It then latches the flipped state, although its crossings before the fall predict the other one. On the tdc block the sweep found such crossings up to 91 ps after the fall at typical, and every one of them latched the flipped state. No cell that crossed before its own enable fall latched wrong or stood short of full swing at the strobe, so the early side of the band only covers the error of a crossing time at the deck's step. The late side is a time, because it is the switching cell running on after its enable falls, and it does not scale with the LSB.

| side | band in the deck | largest offset found by the sweep on the tdc block |
|---|---|---|
| before the own enable fall | 0.25 LSB | none |
| after the own enable fall | 450 ps | 91 ps (typical), 63 ps (fast), 46 ps (ff, 1.32 V, 0 C) |

The earlier drawn blocks, with the latches in a bank of their own, saw late crossings up to 290 ps at typical and, in a dnl run at the slow corner, 6.7 LSB in a cell that the two-cell rule leaves out, so the late side keeps 450 ps.

The edge cell is the cell that crossed last before the band, and it must be at least 0.8 of the supply apart at the strobe. The two cells after it were the ones switching, so either of them that stands short of full swing at the strobe is left out as well. Only these two cells may be left out. A cell left out anywhere else means that a cell did not freeze, and it counts as an error.

## Run

`python3 scripts/freeze_sweep.py build/freeze --jobs 2 --corner typical fast fast,temp=0` (`make freeze` with two runs at a time) was run once on the tdc block, at typical, at fast (ff, 1.32 V, 100 C) and at ff with 1.32 V and 0 C, where the TDC runs fastest, with tdc and sense_ring extracted. A step costs one dnl run, so the sweep takes 32 steps at typical and 8 steps at the other two corners. It printed `freeze_failures = 0` at every corner and took 21.6 CPU-minutes.

| corner | steps | failures | LSB | cells that latched other than predicted | latest crossing after the own enable fall |
|---|---|---|---|---|---|
| typical (tt, 1.2 V, 25 C) | 32 | 0 | 58.1 ps | 19, all crossing after the fall | 1.56 LSB, 91 ps |
| fast (ff, 1.32 V, 100 C) | 8 | 0 | 41.7 ps | 5, all crossing after the fall | 1.50 LSB, 63 ps |
| ff, 1.32 V, 0 C | 8 | 0 | 39.3 ps | 5, all crossing after the fall | 1.16 LSB, 46 ps |

p advanced by the expected number of codes at every step. The latched level of every cell outside the band was at least 0.60 V from half the supply.

It printed:

```
band in the deck: 0.25 LSB before and 450 ps after the own enable fall; full swing 0.8 of the supply
corner typical (tt, 1.2 V, 25 C), 32 steps
step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v
 0 0.0000 10101001010101010101010101010101 26 0 0 26 -15.0 1.200
 1 0.0317 10100101010101010101010101010101 28 0 0 28 -16.8 1.211
 2 0.0635 10010101010101010101010101010101 30 0 0 30 -19.6 1.221
 3 0.0952 01010101010101010101010101010101 32 0 0 0 -20.9 1.215
 4 0.1270 01010101010101010101010101010110 34 0 0 2 -23.0 1.226
 5 0.1587 01010101010101010101010101001010 37 0 0 4 -26.2 1.231
 6 0.1904 01010101010101010101010100101010 39 0 0 6 -28.7 1.233
 7 0.2222 01010101010101010101010010101010 41 0 0 8 -30.5 1.234
 8 0.2539 01010101010101010101001010101010 43 0 0 10 -31.1 1.235
 9 0.2856 01010101010101010100101010101010 45 0 0 12,13 -31.4 1.239
10 0.3174 01010101010101010010101010101010 47 0 0 14,15 -32.2 1.242
11 0.3491 01010101010101001010101010101010 49 0 0 16,17 -33.7 1.242
12 0.3809 01010101010100101010101010101010 51 0 0 18,19 36.1 0.515
13 0.4126 01010101010010101010101010101010 53 0 0 20,21 29.4 0.629
14 0.4443 01010101001010101010101010101010 55 0 0 22,23 24.3 0.730
15 0.4761 01010100101010101010101010101010 57 0 0 24,25 19.1 0.813
16 0.5078 01010010101010101010101010101010 59 0 0 26,27 14.7 0.874
17 0.5396 01001010101010101010101010101010 61 0 0 28,29 12.7 0.910
18 0.5713 00101010101010101010101010101010 63 0 0 30,31 11.8 0.922
19 0.6030 10101010101010101010101010101011  1 0 0 0,1 15.4 0.871
20 0.6348 10101010101010101010101010101101  3 0 0 2,3 14.1 0.892
21 0.6665 10101010101010101010101010110101  5 0 0 4,5 10.6 0.937
22 0.6982 10101010101010101010101011010101  7 0 0 6,7 6.9 0.998
23 0.7300 10101010101010101010101101010101  9 0 0 8,9 3.4 1.047
24 0.7617 10101010101010101010110101010101 11 0 0 10,11 -0.3 1.089
25 0.7935 10101010101010101011010101010101 13 0 0 12,13 -4.1 1.122
26 0.8252 10101010101010101101010101010101 15 0 0 14,15 -7.2 1.147
27 0.8569 10101010101010110101010101010101 17 0 0 16,17 -8.5 1.151
28 0.8887 10101010101011010101010101010101 19 0 0 18,19 -9.3 1.159
29 0.9204 10101010101101010101010101010101 21 0 0 20,21 -9.6 1.163
30 0.9521 10101010110101010101010101010101 23 0 0 22,23 -10.4 1.173
31 0.9839 10101011010101010101010101010101 25 0 0 24,25 -12.3 1.187
last crossings from two cells before the own enable fall on: -1.97 to 1.56 LSB
latched other than the crossings predict: 19 cells, 0.06 to 1.56 LSB
crossed before the fall and below full swing at the strobe: 0 cells, none
crossings after the own enable fall, LSB: 0.06 0.12 0.18 0.20 0.22 0.24 0.25 0.26 0.33 0.42 0.51 0.62 0.76 0.83 0.92 0.93 0.94 1.09 1.56
latched level nearest half the supply, cells outside the band: 0.600 V from it
band_early_lsb = 0.00 (LSB 58.1 ps)
latest crossing after the own enable fall = 1.56 LSB, 91 ps
p advances by 2 or 3 each step = True, 32 codes seen
freeze_failures typical = 0
corner fast (ff, 1.32 V, 100 C), 8 steps
step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v
 0 0.0000 10101001010101010101010101010101 26 0 0 25,26 -8.9 1.272
 1 0.1270 01010101010101010101010101010010 35 0 0 2 -13.7 1.299
 2 0.2539 01010101010101010101001010101010 43 0 0 10,11 -20.1 1.327
 3 0.3809 01010101010100101010101010101010 51 0 0 18,19 22.7 0.661
 4 0.5078 01010010101010101010101010101010 59 0 0 26,27 14.3 0.882
 5 0.6348 10101010101010101010101010101101  3 0 0 2,3 7.8 1.019
 6 0.7617 10101010101010101010110101010101 11 0 0 10,11 -0.6 1.168
 7 0.8887 10101010101011010101010101010101 19 0 0 18,19 -7.1 1.249
last crossings from two cells before the own enable fall on: -1.86 to 1.50 LSB
latched other than the crossings predict: 5 cells, 0.19 to 1.50 LSB
crossed before the fall and below full swing at the strobe: 0 cells, none
crossings after the own enable fall, LSB: 0.19 0.34 0.55 0.86 1.50
latched level nearest half the supply, cells outside the band: 0.660 V from it
band_early_lsb = 0.00 (LSB 41.7 ps)
latest crossing after the own enable fall = 1.50 LSB, 63 ps
p advances by 8 or 9 each step = True, 8 codes seen
freeze_failures fast = 0
corner fast_temp0 (ff, 1.32 V, 0.0 C), 8 steps
step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v
 0 0.0000 10101101010101010101010101010101 27 0 0 26,27 -20.8 1.344
 1 0.1270 01010101010101010101010101010010 35 0 0 2,3 22.5 0.659
 2 0.2539 01010101010101010101001010101010 43 0 0 10,11 12.6 0.912
 3 0.3809 01010101010100101010101010101010 51 0 0 18,19 5.3 1.065
 4 0.5078 01010010101010101010101010101010 59 0 0 26,27 -1.1 1.189
 5 0.6348 10101010101010101010101010101101  3 0 0 2,3 -6.3 1.263
 6 0.7617 10101010101010101010110101010101 11 0 0 11 -12.8 1.312
 7 0.8887 10101010101001010101010101010101 20 0 0 19,20 -17.6 1.335
last crossings from two cells before the own enable fall on: -1.91 to 1.16 LSB
latched other than the crossings predict: 5 cells, 0.13 to 1.16 LSB
crossed before the fall and below full swing at the strobe: 0 cells, none
crossings after the own enable fall, LSB: 0.13 0.32 0.57 0.86 1.16
latched level nearest half the supply, cells outside the band: 0.660 V from it
band_early_lsb = 0.00 (LSB 39.3 ps)
latest crossing after the own enable fall = 1.16 LSB, 46 ps
p advances by 8 or 9 each step = True, 8 codes seen
freeze_failures fast_temp0 = 0
cpu_minutes = 21.6
freeze_failures = 0
```
