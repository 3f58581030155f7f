# Time step of the dnl deck

## What failed

The dnl budget is 40 CPU-minutes for its 150 runs in CI, about 11 CPU-seconds a run alone. The truncation-controlled step of the whole-circuit decks (tmax 1 ns, trtol 7) is the only setting near that cost, and it moved single bins by up to 0.081 LSB against a 1 ps run, where the architecture allows 0.03 LSB.

## Cause

At that step the ring's waveforms are integrated coarsely, which stretches the LSB by 7 % and moves each bin by a different amount, most of all the bins where the rails cross from cell 31 into cell 0 (codes 0 and 32). Two laps average out only part of it.

## Runs

The convergence run used the dnl deck with the freeze check, bins from laps 1 and 2 with codes 0 to 7 from lap 2 alone, on the schematic (latch bank with its estimated wires), KLU and gear. Each figure is the worst bin, the largest difference of any bin from the 1 ps run, the LSB and the ngspice user time of one run. The times were taken with about eight other runs on the eight cores.

| step | typical, no mismatch | typical, sample 1 | typical, sample 2 | fast, no mismatch |
|---|---|---|---|---|
| 1 ps | 0.0285, 0, 43.16 ps, 222 s | 0.1170, 0, 43.02 ps, 222 s | 0.0668, 0, 43.05 ps, 229 s | 0.0056, 0, 31.31 ps, 161 s |
| 2.5 ps | 0.0274, 0.0012, +0.09 %, 96 s | 0.1169, 0.0011, +0.09 %, 96 s | 0.0668, 0.0008, +0.09 %, 96 s | |
| 5 ps | 0.0240, 0.0047, +0.40 %, 50 s | 0.1153, 0.0034, +0.41 %, 50 s | 0.0665, 0.0055, +0.41 %, 50 s | |
| 10 ps | 0.0143, 0.0144, +1.47 %, 36 s | 0.1159, 0.0120, +1.47 %, 36 s | 0.0637, 0.0165, +1.48 %, 34 s | 0.0270, 0.0214, +2.44 %, 29 s |
| 15 ps | 0.0128, 0.0167, +2.84 %, 22 s | 0.1135, 0.0189, +2.87 %, 22 s | 0.0677, 0.0236, +2.85 %, 23 s | 0.0360, 0.0305, +4.22 %, 22 s |
| 20 ps | 0.0086, 0.0306, +4.25 %, 18 s | 0.1065, 0.0333, +4.25 %, 18 s | 0.0651, 0.0279, +4.26 %, 19 s | |
| truncation control | 0.0469, 0.0640, +7.21 %, 17 s | 0.0937, 0.0677, +7.14 %, 16 s | 0.0988, 0.0809, +7.09 %, 17 s | |

## Fix

The deck runs at a 10 ps step, the coarsest that kept every bin within 0.03 LSB in all four runs (0.022 LSB at most). 15 ps held at typical but reached 0.031 LSB at the fast corner, where the LSB is 31 ps. The LSB reads 1.5 to 2.4 % long at 10 ps, so the deck's t_lsb_ps is not a resolution figure.

The 10 ps run costs about three times the budget of a run on the schematic, so the dnl bench stays over its 40 CPU-minutes. The step can't buy it back: every coarser setting breaks the 0.03 LSB. With the drawn blocks extracted the ring is slower (LSB 75 ps at typical, period 4.81 ns) and the run longer, and one run took 79 CPU-seconds at typical and 113 at slow (signoff sim, one run each, other runs sharing the machine).

## With the drawn blocks extracted

The drawn ring is slower (LSB 52 to 119 ps against 31 to 43 ps on the schematic), so a bin tolerates a coarser step. The same convergence was run again on the extracted design: the run decks that `signoff sim signoff/thermometer.toml dnl` wrote at typical and fast (no mismatch and sample 1) and at slow, sf and fs, each rerun by ngspice alone with only its step and integration method changed and its 64 bins printed. The fast corner of the row is ff at 1.32 V and 100 C, slow is ss at 1.08 V and 0 C, and sf and fs are at 1.2 V and 25 C. The 1 ps gear row gives the worst bin, the LSB and the ngspice user time; every other row gives the worst bin, the largest difference of any bin from the 1 ps run, the LSB against the 1 ps run and the user time. Every run had no freeze error. The times were taken with eight fine conversions and three other runs sharing the eight cores, so they scatter by about 20 %.

| step | typical, no mismatch | typical, sample 1 | fast, no mismatch | fast, sample 1 | slow | sf | fs |
|---|---|---|---|---|---|---|---|
| 1 ps gear | 0.0492, 73.78 ps, 514 s | 0.0808, 73.78 ps, 526 s | 0.0530, 52.21 ps, 393 s | 0.0993, 52.20 ps, 388 s | 0.0465, 118.70 ps, 768 s | 0.0501, 72.24 ps, 570 s | 0.0508, 75.50 ps, 567 s |
| 10 ps gear | 0.0490, 0.0051, +0.53 %, 66 s | 0.0793, 0.0025, +0.53 %, 72 s | 0.0530, 0.0099, +0.97 %, 52 s | 0.0978, 0.0100, +0.96 %, 47 s | 0.0464, 0.0008, +0.22 %, 98 s | 0.0497, 0.0035, +0.54 %, 64 s | 0.0507, 0.0056, +0.50 %, 77 s |
| 15 ps gear | 0.0493, 0.0100, +1.09 %, 52 s | 0.0818, 0.0108, +1.09 %, 56 s | 0.0538, 0.0176, +1.86 %, 45 s | 0.1043, 0.0191, +1.86 %, 38 s | not run | not run | not run |
| 20 ps gear | 0.0497, 0.0135, +1.76 %, 42 s | 0.0811, 0.0098, +1.75 %, 46 s | 0.0535, 0.0236, +2.76 %, 37 s | 0.1007, 0.0242, +2.76 %, 29 s | 0.0466, 0.0041, +0.80 %, 68 s | 0.0500, 0.0104, +1.79 %, 51 s | 0.0508, 0.0169, +1.67 %, 49 s |
| 25 ps gear | 0.0496, 0.0171, +2.46 %, 42 s | 0.0866, 0.0193, +2.46 %, 39 s | 0.0571, 0.0289, +3.56 %, 30 s | 0.1067, 0.0275, +3.56 %, 29 s | not run | not run | not run |
| 15 ps trap | 0.0488, 0.0062, +0.34 %, 51 s | 0.0799, 0.0022, +0.34 %, 54 s | 0.0530, 0.0082, +0.69 %, 38 s | 0.0953, 0.0073, +0.69 %, 35 s | not run | not run | not run |
| 20 ps trap | 0.0490, 0.0086, +0.60 %, 38 s | 0.0771, 0.0085, +0.60 %, 50 s | 0.0534, 0.0187, +1.23 %, 34 s | 0.0946, 0.0166, +1.24 %, 28 s | 0.0462, 0.0017, +0.24 %, 60 s | 0.0492, 0.0095, +0.63 %, 45 s | 0.0504, 0.0064, +0.57 %, 50 s |
| 25 ps trap | 0.0490, 0.0149, +0.94 %, 41 s | 0.0791, 0.0146, +0.94 %, 38 s | 0.0504, 0.0254, +1.92 %, 30 s | 0.0917, 0.0202, +1.92 %, 30 s | 0.0464, 0.0037, +0.37 %, 60 s | 0.0493, 0.0137, +0.98 %, 39 s | 0.0494, 0.0159, +0.89 %, 41 s |
| 30 ps trap | 0.0486, 0.0188, +1.36 %, 37 s | 0.0745, 0.0170, +1.36 %, 34 s | 0.0521, 0.0321, +2.75 %, 24 s | 0.1088, 0.0319, +2.75 %, 25 s | not run | not run | not run |

The deck now runs at 20 ps with the trapezoidal rule (`.options method=trap` in the deck, over the gear of the configuration): the largest bin difference is 0.019 LSB at the fast corner, and a run costs 28 to 60 CPU-seconds against 47 to 98 at 10 ps gear. 25 ps trap holds 0.025 LSB and 25 ps gear 0.029 LSB, too close to 0.03 LSB to take. The freeze band of the deck was measured by `make freeze` at the 10 ps gear step before this change, and `make freeze` has not been run again at 20 ps trap.

## On the tdc block, one lap

The tdc block, with its shared-diffusion slice, has an LSB of 58 ps at typical and 38 to 41 ps at ff, about three quarters of what the 20 ps step was chosen on. The deck also gives every bin once from one lap and the first nine cells of the next, in place of the mean of two laps. `make dnl_step` (scripts/dnl_step.py) reran the dnl deck that `signoff sim signoff/thermometer.toml dnl` wrote at typical, at fast (ff, 1.32 V, 100 C) and at ff with 1.32 V and 0 C, with only the step, the integration method and the lap count changed, and compared the 64 bins with a 1 ps gear run over two laps. Each figure is the worst bin, the largest difference of any bin from the 1 ps run, the LSB and the ngspice CPU time of one run, with other runs beside it. Every run had no freeze error.

| run | typical | fast | ff, 1.32 V, 0 C |
|---|---|---|---|
| 1 ps gear, two laps | 0.0292, 0, 57.48 ps, 408 s | 0.0299, 0, 40.86 ps, 294 s | 0.0292, 0, 38.40 ps, 280 s |
| 20 ps trap, one lap | 0.0292, 0.0181, +1.09 %, 27 s | 0.0332, 0.0230, +2.12 %, 23 s | 0.0268, 0.0221, +2.42 %, 27 s |
| 20 ps trap, two laps | 0.0289, 0.0225, +1.09 %, 34 s | 0.0301, 0.0096, +2.11 %, 29 s | 0.0264, 0.0061, +2.42 %, 31 s |

The one-lap run stays within 0.023 LSB of the 1 ps run on every bin at all three corners, under the 0.03 LSB that the plan allows, and costs about 80 % of a two-lap run, so the deck keeps 20 ps trap on one lap. The LSB reads up to 2.4 % long at this step, which the bins, each taken over the run's own LSB, do not see.
