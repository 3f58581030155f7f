# Freeze sweep of the TDC

The freeze sweep runs the dnl deck itself, with the seeded draw of the pulse end replaced by a fixed fraction of a ring period. Each run therefore has the circuit, the time step, the strobe and read timing, and the freeze check of the dnl bench. The pulse ends after lap 2, and the word is read from the latch bank a fifth of a ring period after the strobe.

Every step is a period over the number of steps, stretched by a 64th. The freeze thus walks through the codes, and over the whole sweep also through one cell in steps of a cell over the number of steps, so the last crossing of the switching cell is seen at as many offsets from its own enable fall as there are steps.

For each step the sweep prints the latched word, its position p by the decoder's rule, the errors that the deck counted and that the script counts again from the deck's measures, the cells left out, and the cell whose last crossing lies nearest its own enable fall with its rail swing at the strobe. For each corner it then prints the offsets, in LSB of the run, of every last crossing after the own enable fall, of every cell that latched other than its crossings predict, and of every cell that crossed before the fall and stood short of full swing at the strobe. A corner fails on a run without a result, on any error, on a count that differs from the deck's, and when p does not advance by the expected number of codes.

## Band of the dnl deck

The cell that is switching when its own enable falls keeps moving and can cross after the fall. It then latches the flipped state, although its crossings before the fall predict the other one. The sweep found such crossings up to 3.3 LSB after the fall at typical, and every one of them latched the flipped state. No cell that crossed before its own enable fall latched wrong or stood short of full swing at the strobe, so the early side of the band only covers the error of a crossing time at the 10 ps step.

| side | band in the deck | largest offset found by the sweep |
|---|---|---|
| before the own enable fall | 0.25 LSB | none |
| after the own enable fall | 6 LSB | 3.3 LSB (typical), 3.2 LSB (fs) |

The edge cell is the cell that crossed last before the band, and it must be at least 0.8 of the supply apart at the strobe. The two cells after it were the ones switching, so either of them that stands short of full swing at the strobe is left out as well. Only these two cells may be left out. A cell left out anywhere else means that a cell did not freeze, and it counts as an error.

## Run

`make freeze` was run once on the schematic, at all five corners of the lock, as `python3 scripts/freeze_sweep.py FOLDER --jobs 3` (the same sweep with three runs at a time). A step costs one dnl run, so the sweep takes 32 steps at typical and 8 steps at each of the four other corners, in place of 64. At typical the freeze then moves by two codes and a 32nd of a cell each step, and elsewhere by eight codes and an eighth of a cell. The blocks were simulated as their SPICE files stand, so the TDC ring and the latch bank carried no wire loads (the sign-off runs take them extracted from their layouts). It printed `freeze_failures = 0` at every corner and took 43.6 CPU-minutes.

| corner | steps | failures | LSB | cells that latched other than predicted | latest crossing after the own enable fall |
|---|---|---|---|---|---|
| typical (tt, 1.2 V, 25 C) | 32 | 0 | 38.7 ps | 30, all crossing after the fall | 3.29 LSB |
| slow (ss, 1.08 V, 0 C) | 8 | 0 | 59.7 ps | 6, all crossing after the fall | 2.10 LSB |
| fast (ff, 1.32 V, 100 C) | 8 | 0 | 28.5 ps | 9, all crossing after the fall | 2.33 LSB |
| sf (1.2 V, 25 C) | 8 | 0 | 38.0 ps | 7, all crossing after the fall | 2.00 LSB |
| fs (1.2 V, 25 C) | 8 | 0 | 39.4 ps | 8, all crossing after the fall | 3.16 LSB |

p advanced by the expected number of codes at every step. At typical the crossings after the fall grow from 0.03 to 2.49 LSB as the freeze comes earlier in the switching cell, and one step gave 3.29 LSB. That tail is why the late side of the band is 6 LSB. With the drawn blocks extracted, a run of the dnl bench at the slow corner saw a crossing 6.7 LSB after the fall, in a cell that the two-cell rule leaves out (see the note on the edge cell after a late crossing). A finer sweep at typical would show how far the tail reaches, because 32 steps can't.

It printed:

```
band in the deck: 0.25 LSB before and 6 LSB after the own enable fall; full swing 0.8 of the supply
corner typical (tt, 1.2 V, 25 C), 32 steps
step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v
 0 0.0000 10101010101010010101010101010101 18 0 0 17,18 11.8 1.122
 1 0.0317 10101010101001010101010101010101 20 0 0 19,20 8.9 1.148
 2 0.0635 10101010100101010101010101010101 22 0 0 21,22 6.2 1.168
 3 0.0952 10101010010101010101010101010101 24 0 0 23,24 4.5 1.181
 4 0.1270 10101001010101010101010101010101 26 0 0 25,26 3.1 1.190
 5 0.1587 10100101010101010101010101010101 28 0 0 27,28 1.7 1.197
 6 0.1904 10010101010101010101010101010101 30 0 0 29,30 1.0 1.203
 7 0.2222 01010101010101010101010101010101 32 0 0 0,31 -0.0 1.209
 8 0.2539 01010101010101010101010101010010 35 0 0 1,2 -2.6 1.219
 9 0.2856 01010101010101010101010101001010 37 0 0 3,4 -4.6 1.227
10 0.3174 01010101010101010101010100101010 39 0 0 5,6 -6.0 1.231
11 0.3491 01010101010101010101010010101010 41 0 0 7,8 -7.2 1.233
12 0.3809 01010101010101010101001010101010 43 0 0 9,10 -8.3 1.235
13 0.4126 01010101010101010100101010101010 45 0 0 11,12 -8.9 1.237
14 0.4443 01010101010101010010101010101010 47 0 0 14,15 -10.1 1.239
15 0.4761 01010101010101001010101010101010 49 0 0 16,17 -12.0 1.242
16 0.5078 01010101010100101010101010101010 51 0 0 18,19 -13.9 1.244
17 0.5396 01010101010010101010101010101010 53 0 0 20,21 -15.1 1.246
18 0.5713 01010101001010101010101010101010 55 0 0 22,23 -16.0 1.247
19 0.6030 01010100101010101010101010101010 57 0 0 24,25 -16.8 1.248
20 0.6348 01010010101010101010101010101010 59 0 0 26,27 -17.4 1.249
21 0.6665 01001010101010101010101010101010 61 0 0 28,29 -18.8 1.251
22 0.6982 00101010101010101010101010101010 63 0 0 30,31 -20.5 1.254
23 0.7300 10101010101010101010101010101011  1 0 0 0,1 -22.1 1.256
24 0.7617 10101010101010101010101010101101  3 0 0 2,3 -23.4 1.258
25 0.7935 10101010101010101010101010110101  5 0 0 4,5 23.6 0.977
26 0.8252 10101010101010101010101011010101  7 0 0 6,7 22.2 0.996
27 0.8569 10101010101010101010101101010101  9 0 0 8,9 21.2 1.012
28 0.8887 10101010101010101010110101010101 11 0 0 10,11 18.1 1.052
29 0.9204 10101010101010101011010101010101 13 0 0 12,13 15.2 1.085
30 0.9521 10101010101010101101010101010101 15 0 0 14,15 13.0 1.109
31 0.9839 10101010101010110101010101010101 17 0 0 16,17 11.1 1.121
last crossings from two cells before the own enable fall on: -1.99 to 3.29 LSB
latched other than the crossings predict: 30 cells, 0.03 to 3.29 LSB
crossed before the fall and below full swing at the strobe: 0 cells, none
crossings after the own enable fall, LSB: 0.03 0.04 0.08 0.12 0.16 0.23 0.29 0.30 0.34 0.39 0.47 0.55 0.57 0.61 0.66 0.72 0.81 0.91 1.02 1.05 1.11 1.18 1.29 1.45 1.67 1.85 1.97 2.16 2.49 3.29
latched level nearest half the supply, cells outside the band: 0.600 V from it
band_early_lsb = 0.00 (LSB 38.7 ps)
band_late_lsb = 3.29
p advances by 2 or 3 each step = True, 32 codes seen
freeze_failures typical = 0
corner slow (ss, 1.08 V, 0 C), 8 steps
step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v
 0 0.0000 10101010101010010101010101010101 18 0 0 17,18 11.6 1.074
 1 0.1270 10101001010101010101010101010101 26 0 0 25,26 -2.0 1.115
 2 0.2539 01010101010101010101010101010110 34 0 0 1,2 -9.6 1.131
 3 0.3809 01010101010101010101001010101010 43 0 0 10 -19.5 1.139
 4 0.5078 01010101010100101010101010101010 51 0 0 18,19 -26.3 1.136
 5 0.6348 01010010101010101010101010101010 59 0 0 26,27 -34.2 1.135
 6 0.7617 10101010101010101010101010101101  3 0 0 2,3 35.6 0.933
 7 0.8887 10101010101010101010110101010101 11 0 0 10,11 21.0 1.030
last crossings from two cells before the own enable fall on: -1.87 to 2.10 LSB
latched other than the crossings predict: 6 cells, 0.19 to 2.10 LSB
crossed before the fall and below full swing at the strobe: 0 cells, none
crossings after the own enable fall, LSB: 0.19 0.35 0.60 0.88 1.35 2.10
latched level nearest half the supply, cells outside the band: 0.540 V from it
band_early_lsb = 0.00 (LSB 59.7 ps)
band_late_lsb = 2.10
p advances by 8 or 9 each step = True, 8 codes seen
freeze_failures slow = 0
corner fast (ff, 1.32 V, 100 C), 8 steps
step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v
 0 0.0000 10101010101010010101010101010101 18 0 0 17,18 -16.2 1.357
 1 0.1270 10101001010101010101010101010101 26 0 0 25,26 10.6 1.135
 2 0.2539 01010101010101010101010101010110 34 0 0 1,2 5.4 1.211
 3 0.3809 01010101010101010101001010101010 43 0 0 9,10 0.8 1.259
 4 0.5078 01010101010100101010101010101010 51 0 0 17,18 -3.5 1.288
 5 0.6348 01010010101010101010101010101010 59 0 0 25,26 -6.7 1.310
 6 0.7617 10101010101010101010101010101101  3 0 0 2,3 -9.7 1.327
 7 0.8887 10101010101010101010110101010101 11 0 0 10,11 -13.4 1.347
last crossings from two cells before the own enable fall on: -1.95 to 2.33 LSB
latched other than the crossings predict: 9 cells, 0.03 to 2.33 LSB
crossed before the fall and below full swing at the strobe: 0 cells, none
crossings after the own enable fall, LSB: 0.03 0.19 0.37 0.59 0.75 1.02 1.26 1.62 2.33
latched level nearest half the supply, cells outside the band: 0.660 V from it
band_early_lsb = 0.00 (LSB 28.5 ps)
band_late_lsb = 2.33
p advances by 8 or 9 each step = True, 8 codes seen
freeze_failures fast = 0
corner sf (sf, 1.2 V, 25 C), 8 steps
step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v
 0 0.0000 10101010101010010101010101010101 18 0 0 17,18 11.5 1.066
 1 0.1270 10101001010101010101010101010101 26 0 0 25,26 4.0 1.137
 2 0.2539 01010101010101010101010101010110 34 0 0 1,2 -2.7 1.183
 3 0.3809 01010101010101010101001010101010 43 0 0 9,10 -8.6 1.209
 4 0.5078 01010101010100101010101010101010 51 0 0 18,19 -13.7 1.222
 5 0.6348 01010010101010101010101010101010 59 0 0 26,27 -18.2 1.235
 6 0.7617 10101010101010101010101010101101  3 0 0 2,3 -22.8 1.246
 7 0.8887 10101010101010101010110101010101 11 0 0 10,11 18.4 0.987
last crossings from two cells before the own enable fall on: -1.91 to 2.00 LSB
latched other than the crossings predict: 7 cells, 0.11 to 2.00 LSB
crossed before the fall and below full swing at the strobe: 0 cells, none
crossings after the own enable fall, LSB: 0.11 0.30 0.48 0.70 0.97 1.34 2.00
latched level nearest half the supply, cells outside the band: 0.600 V from it
band_early_lsb = 0.00 (LSB 38.0 ps)
band_late_lsb = 2.00
p advances by 8 or 9 each step = True, 8 codes seen
freeze_failures sf = 0
corner fs (fs, 1.2 V, 25 C), 8 steps
step draw word(q31..q0) p deck_errors own_errors skipped edge_offset_ps edge_swing_v
 0 0.0000 10101010101010010101010101010101 18 0 0 17,18 -23.1 1.262
 1 0.1270 10101001010101010101010101010101 26 0 0 25,26 16.8 1.109
 2 0.2539 01010101010101010101010101010110 34 0 0 1,2 8.8 1.181
 3 0.3809 01010101010101010101011010101010 42 0 0 9,10 2.3 1.225
 4 0.5078 01010101010100101010101010101010 51 0 0 17,18 -4.1 1.245
 5 0.6348 01010010101010101010101010101010 59 0 0 25,26 -9.4 1.253
 6 0.7617 10101010101010101010101010101101  3 0 0 2,3 -14.7 1.256
 7 0.8887 10101010101010101010110101010101 11 0 0 10,11 -19.4 1.259
last crossings from two cells before the own enable fall on: -1.94 to 3.16 LSB
latched other than the crossings predict: 8 cells, 0.06 to 3.16 LSB
crossed before the fall and below full swing at the strobe: 0 cells, none
crossings after the own enable fall, LSB: 0.06 0.22 0.43 0.65 0.86 1.18 1.71 3.16
latched level nearest half the supply, cells outside the band: 0.600 V from it
band_early_lsb = 0.00 (LSB 39.4 ps)
band_late_lsb = 3.16
p advances by 8 or 9 each step = True, 8 codes seen
freeze_failures fs = 0
cpu_minutes = 43.6
freeze_failures = 0
```
