# Model against the sweep's transistor codes

## What failed

The sweep compares the relative reading of its fast transistor codes with the model's at 0 and 100 C, with the fast slopes of the class that the model picks and the model's code unquantised. On the codes of `make corners MODE=fast` (the sweep's own decks at the same corners, drawn blocks extracted) and the model of `make calibration`, the differences are 0.79 C at typical (0 C), 4.25 C at slow (100 C) and 2.71 C at fast (100 C), against a limit of 1.0 C. The plan's budget for the row was 0.8 C, with at most 0.2 C from the step.

## Cause

The sweep's conversions use the truncation-controlled step of the function runs. Its error on the TDC LSB is not the same at every temperature on the drawn design. At slow, 1.08 V, the function runs read the LSB 126.8 ps at 25 C and 125.6 ps at 100 C, while the model's 10 ps trapezoidal runs read 119.0 and 119.0 ps, so the function runs' relative code at 100 C is 0.9 % high, which is 4 C at a slope of about 4600 (0.1 C per unit of relative code). The lap moves by 0.1 % at most between the two.

The model agrees with the whole circuit once the whole circuit is run at a converged step. `make convergence` ran the same core at a 2.5 ps gear step, and its relative codes lie within 0.21 C of the model's at typical and slow (below). The same run puts the function step's own error on the relative reading at -1.03 C (typical, 0 C) and 3.31 C (slow, 100 C).

## Attempts

1. The sweep as it stands, function runs against the model. The differences above, from the recorded codes and the model at the same corners. The sweep of the whole CI run of 2c6bf8f printed 0.800 C (typical), 4.207 C (slow) and 2.718 C (fast).
2. The function runs with trtol 1 in place of 7 (convert_step.sp at slow, 1.08 V, 0, 25 and 100 C, by hand with ngspice on the header of a `signoff sim` run). Codes 782, 829 and 977 against 768, 815 and 970 at trtol 7. The LSB reads 120.8 to 121.4 ps, and the difference from the model is 0.16 C at 0 C and -1.80 C at 100 C, with each run costing 355 to 360 CPU-seconds, about twice a function run. A tighter truncation control moves the error without removing it.
3. The whole core at a 2.5 ps gear step (`make convergence`, typical and slow, doc/runs.md). At typical the codes are 943, 998 and 1171 at 0, 25 and 100 C, and the relative readings lie 0.21 C (0 C) and 0.18 C (100 C) from the model's. At slow they are 792, 840 and 993, and lie 0.05 C and 0.13 C from the model's. Both are within one LSB of code25 (0.43 and 0.54 C). Each such run costs 31 to 45 CPU-minutes, so the sweep's nine conversions at 0, 25 and 100 C would cost about five CPU-hours.

4. The whole core at a 10 ps trapezoidal bound (convert_step.sp by hand, as in attempt 2). Codes 997 and 1170 at typical, 25 and 100 C, and 839 and 993 at slow, within one code of the 2.5 ps runs, at 425 to 631 CPU-seconds a run, 2.5 to 3.5 times a function run. The sweep's conversions run on with the co-simulated controller to the capture, 300 ns after start, and every one of those idle points would sit under the same bound, so a sweep conversion would cost about 20 CPU-minutes and the sweep about six CPU-hours.

## Where it stands

The model holds the converged whole circuit to 0.2 C, so the row's gap is the accuracy of the function runs, not the model. A step that holds the relative code within 0.2 C costs 2.5 to 3.5 times a function run on the core alone and far more with the controller's capture, and the sweep's 18 conversions already cost 62 CPU-minutes of the 240. The row stays on the pending list as unmet, with the sweep's figure from the whole CI run.

## On the tdc block

In the whole CI run of cbdf0e8, on the tdc block with its LSB of 59 ps, the sweep read 5.294 C at typical, 8.030 C at slow and 2.935 C at fast against 1.0 C. At typical the transistors read 1.35 C at 0 C and 105.24 C at 100 C where the model reads 0.18 and 99.95 C, and the function runs' reference codes were 6 to 9 % below the model's (1630, 985 and 2436 against 1735, 1081 and 2553), so both the scale and the relative rise of the function step moved further from the converged figures. The TDC now makes about a quarter more transitions in a conversion, each under the truncation-controlled step. `make convergence` has not been run on the tdc block, so whether the model still holds the 2.5 ps gear runs of the whole core within 0.21 C there is not shown. The row stays unmet with these figures.
