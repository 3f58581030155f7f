# Length of the dnl run

## What failed

The first whole sign-off in CI ended SIGNOFF FAIL after 3,846 s, which is also over its hour on 8 cores. Among its notes, the supply bench at the slow corner printed no `t_lsb_ps`, because the dnl deck that it runs at 1.02 V and 25 C did not find every crossing that it needs.

## Cause

The dnl deck ran `tran 5p 15n` at every corner. It times crossings 65 to 193 of the ring (laps 2 and 3), so the last of them must fall inside the run. At the slow corner (ss, 1.08 V, 0 C) the TDC cell is 67.7 ps and crossing 193 falls at 14.35 ns, only 0.65 ns before the end. At 1.02 V it falls after the end. At the typical corner the last crossing is at 9.36 ns, so a third of each typical run was spent after it, on 150 dnl runs and 20 supply runs.

We also tried a 20 ps step in place of 5 ps. It gave an LSB of 45.0 ps against 43.3 ps and a worst bin of 0.010 against 0.024 LSB at typical, so the 5 ps step stays.

## Fix

Three toggle flip-flops (the core's tff cell) count clka in the bench. The run stops at the fourth rising edge of clka, which comes after crossing 193 whichever rail of cell 0 moves first, and 40 ns is only a bound. The first stage also puts on clka the load that counter A puts on it in the core. The stop condition ignores the first nanosecond, because the supply step at the uic start couples laps2 up to 0.7 V before the reset from arm pulls it down.

With this change and KLU as the solver, the worst bin at typical reads 0.0244 LSB as before, and the slow corner stops just after its last crossing (signoff sim at typical and slow, schematic). The supply bench at the slow corner now prints its figure, 303 C/V (signoff sim at slow, schematic).
