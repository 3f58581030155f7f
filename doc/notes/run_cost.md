# CPU cost of the sign-off run

The whole `signoff run` is budgeted at 240 CPU-minutes, measured in a whole CI run on 8 cores. The first cut spent about 430. After the changes below it still spends more than the budget, because the drawn blocks made every run longer.

## What costs

A fast conversion of the core takes about 2,000 accepted time points while the rings run, with about 5 Newton iterations each, and 90 % of the time is the device load of about 2,500 PSP transistors (`rusage all` on the typical convert deck, schematic). Idle clk cycles cost little, because their time points converge in one or two iterations. On the schematic the dnl run needed a 10 ps step, because every coarser one moved a bin by more than 0.03 LSB against a 1 ps run; on the drawn ring 20 ps trap holds.

## Attempts

1. Idle trimmed. The bench releases the controller's reset before the first clk edge, so arm rises at 10 ns instead of 105 ns, the run stops at the capture, and the step is bounded at 5 ns where the rings are stopped. Time points at typical fell from 2,803 to 2,151, but CPU time only from 198 to 175 s, because the points saved were cheap ones.
2. A smaller counter stage. The toggle flip-flop lost its output buffers and one clock inverter (28 to 22 devices), which takes 174 devices out of 29 stages. The typical conversion fell to about 160 s with the same code (1423).
3. Block runs for figures. The resolution bench takes W and the LSB from four block runs in about 4 CPU-minutes instead of two whole conversions, and the dnl run times two laps instead of three.
4. A coarser dnl step on the drawn ring. The extracted ring's LSB is 52 to 119 ps, so the convergence of the dnl deck was run again against 1 ps gear runs at all five corners. 20 ps with the trapezoidal rule keeps every bin within 0.019 LSB of them, and a run costs 28 to 60 CPU-seconds against 47 to 98 at 10 ps gear (note on the time step of the dnl deck). The supply bench, whose TDC runs are the dnl deck, gains the same.
5. Integration settings of the whole conversion, tried and not taken. `rusage all` on the typical convert deck with the drawn blocks extracted gave 1,560 accepted and 233 rejected time points and 9,469 Newton iterations, 90 % of the 200 s in the device load, with about 1,250 of the points in the 80 ns that the rings run. The trapezoidal rule took 1,011 accepted and 278 rejected points but 9,259 iterations, so it cost the same, and its code was 898 against 976, a larger scale error. reltol 2e-3, with gear or trap, stopped on a time step too small. Each was one run with ngspice alone on a copy of the run deck that `signoff sim` wrote, with the fine conversions sharing the cores.
6. Shorter runs on the tdc block. The dnl run times one lap and the first nine cells of the next, within 0.023 LSB of a 1 ps gear run on every bin at typical, fast and ff with 1.32 V and 0 C, at about 80 % of a two-lap run (note on the time step of the dnl deck). Both coarse counters are 9 bits wide, twice the largest converged count, which takes 88 devices out of every whole conversion (3.5 % of a typical run, note on the width of the coarse counters). The supply bench takes the lap and the LSB from the model's block runs. The TDC itself is sized for its LSB budget of 62 ps and not beyond (59 ps at tt), because each transition of the ring costs about one accepted time point in every whole conversion.

## Where the time goes

`rusage all` on the dnl deck of typical sample 1 (drawn blocks extracted, ngspice alone on its deck while other runs shared the machine) gave 1,617 time points and 5,186 Newton iterations in 92 s of analysis. The device load took 83 s, the KLU factor 4.4 s and the solve 1.1 s. The same deck with every coupling capacitor below 1 fF moved to ground on both nets took 95 s, so the 5,900 extracted capacitors cost nothing that matters. The time is the PSP evaluation of every transistor at every iteration, about 16 ms per iteration, and only fewer time points or fewer transistors will cut it.

## Where it stands

In the whole CI run of cbdf0e8 the CI's own runs cost 330.4 CPU-minutes against 240: the whole conversions 180.2 (convert 115.6, sweep 64.6), the dnl runs 68.8, the model bench 34.2 and the supply runs 19.1 (doc/runs.md). The faster TDC of the tdc block put about a quarter more transitions into every whole conversion, which the one-lap dnl run and the narrower counters only partly paid back. The remaining levers are fewer devices, a latch with fewer than 21 devices (32 latches, half the devices of a dnl run) or a counter stage smaller than the 22-device toggle flip-flop, and none is in yet. The row stays on the pending list as cpu_budget.
