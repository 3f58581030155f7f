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
