# Runs outside CI

These are the make targets and single runs that stay outside CI. Each section says which design it ran on. The sections under "Runs on the two drawn TDC blocks" ran before the tdc block, and those under "Earlier runs" on the first cut (capture two edges later, 28-device toggle flip-flops, nothing drawn) and are kept as they printed.

## CPU time of the last whole CI run

A whole `.ci/run` of f792e6f on a clean clone beside ../shared, with CI=true and an empty HOME, took 3,213 s from the start of the tests on 8 cores. pytest ran 582 tests with none failed, the configurations of sense_ring and of the tdc block ended SIGNOFF PASS, and the thermometer configuration ended SIGNOFF OPEN with the lock compared and passed. Every row was met with the drawn blocks extracted and the controller routed, except model_agreement (5.294, 8.030 and 2.935 C at typical, slow and fast, against 1.0 C), and the four planted faults were caught. The power row read 26.24 uW (core 3.128, clk buffer 0.239, routed controller 22.88), and the flow rows no route violation, 72.25 ns of setup slack and 0.115 ns of hold slack. The stretch row supply_sensitivity printed +172 to +314 C/V, missed against 10, and the stretch row fine_noise printed 0.0063 to 0.0108 C (model), met against 0.05. The whole CI run of 8c79ab4, whose later commit changed only documents, a make rule for a picture and an option of the picture script, gave the same figures in 3,417 s and 406.2 CPU-minutes. After that run, 36fb0ec gave the flow and power benches one shared routed-power step; `signoff sim` of the flow bench and of the power bench at typical on it printed the same figures (72.254 / 76.528 ns, 0.3517 / 0.1148 ns, no route violation, 22.878 uW, and 26.2447 uW in all). The table is what .ci/run printed for f792e6f (scripts/cpu_monitor.py, user and system time of each tool process on the machine), with the budget of each bench from the plan.

| bench | ngspice runs | CPU-minutes | budget |
|---|---|---|---|
| convert | 35 | 126.8 | 100 |
| dnl | 155 | 69.3 | 40 |
| sweep, whole conversions | 18 | 70.9 | 52 |
| sweep, model block runs | 18 | 9.7 | 8 |
| model | 103 | 37.6 | 15 |
| supply | 41 | 18.4 | 10 |
| resolution | 4 | 5.4 | 5 |
| power, with its own stock flow of the controller | 1 | 17.4 | 4 |
| flow | | 13.6 | 8 (logic and flow) |
| faults | 1 | 0.4 | 6 |
| latch_resolve | 3 | 1.2 | |
| other ngspice | 40 | 6.8 | |
| tdc and sense_ring configurations | 7 | 2.4 | |
| KLayout, ABC, Icarus | | 0.5 | |
| logic (Icarus) | | 0.0 | |
| total | 426 | 380.5 | 240 |

The monitor names a bench by the folder that a tool runs in. The row "other ngspice" holds the runs outside the configuration's bench folders: the model's block runs of the planted lap-counter fault and of its clean run, which `signoff` makes in copies of the project, and the tests. The fault row holds the dnl run of the freeze fault. ABC runs in a temporary folder, so its share of the two flows is in the row with KLayout.

The controller's stock flow costs about 12 CPU-minutes, most of it in the detailed route on 8 threads, and it runs twice: once in the flow bench and once in the power bench's post step, because the benches share no results. The whole CI run of 79c5ba8, one commit before 8c79ab4, ran the same benches with the same figures, and its table (388.1 CPU-minutes in 3,491 s) left the flow's OpenROAD processes out, because OpenROAD runs as openroad.bin. Against the whole CI run of cbdf0e8 (330.4 CPU-minutes, before the controller's flow) the ngspice lines rose with no change in their decks: convert 115.6 to 126.8, sweep 64.6 to 70.9, dnl 68.8 to 69.3, model 34.2 to 37.6. The same runs cost up to a fifth more or less from one whole CI run to the next on this machine (b21362a, 8c79ab4), and this run had the two flows beside them. The CI's own runs cost 1.59 times the budget (pending cpu_budget, doc/notes/run_cost.md).

## Step convergence

`make convergence` runs benches/convert_step.sp, the whole core driven by the bench without the controller, at the truncation-controlled step of the function runs (cheap) and at a 2.5 ps gear step (fine), at 0, 25 and 100 C, at typical and slow. The core outputs are decoded by the decoder's Python reference. It ran on the drawn design before the tdc block (tdc_ring and latch_bank drawn apart, generator slice, LSB 74 ps at tt, three drawn blocks extracted) and was not run again on the tdc block, at nice 10, beside the model's runs on the 8 cores, in 71 minutes of wall time and 237 CPU-minutes. Each fine run cost 31 to 45 CPU-minutes, and each cheap run about 3.

| corner | temperature | step | code | start to done | lap | TDC LSB |
|---|---|---|---|---|---|---|
| tt, 1.2 V | 0 C | cheap | 920 | 73.523 ns | 4.4108 ns | 77.332 ps |
| tt, 1.2 V | 0 C | 2.5 ps | 943 | 71.297 ns | 4.2744 ns | 73.133 ps |
| tt, 1.2 V | 25 C | cheap | 976 | 78.479 ns | 4.7108 ns | 77.843 ps |
| tt, 1.2 V | 25 C | 2.5 ps | 998 | 76.151 ns | 4.5703 ns | 73.804 ps |
| tt, 1.2 V | 100 C | cheap | 1146 | 94.195 ns | 5.6751 ns | 79.764 ps |
| tt, 1.2 V | 100 C | 2.5 ps | 1171 | 91.558 ns | 5.5096 ns | 75.738 ps |
| ss, 1.08 V | 0 C | cheap | 768 | 100.675 ns | 6.0147 ns | 126.506 ps |
| ss, 1.08 V | 0 C | 2.5 ps | 792 | 97.404 ns | 5.8205 ns | 118.708 ps |
| ss, 1.08 V | 25 C | cheap | 815 | 106.895 ns | 6.3965 ns | 126.818 ps |
| ss, 1.08 V | 25 C | 2.5 ps | 840 | 103.412 ns | 6.1878 ns | 118.931 ps |
| ss, 1.08 V | 100 C | cheap | 970 | 125.824 ns | 7.5621 ns | 125.562 ps |
| ss, 1.08 V | 100 C | 2.5 ps | 993 | 121.975 ns | 7.3235 ns | 118.870 ps |

It printed:

```
convergence typical: scale_error_0c_pct=-2.439, scale_error_25c_pct=-2.204, scale_error_100c_pct=-2.135, cheap_ratio_0c=0.94262, fine_ratio_0c=0.94489, reading_difference_0c=-1.028, cheap_ratio_100c=1.1742, fine_ratio_100c=1.1733, reading_difference_100c=0.361
convergence slow: scale_error_0c_pct=-3.03, scale_error_25c_pct=-2.976, scale_error_100c_pct=-2.316, cheap_ratio_0c=0.94233, fine_ratio_0c=0.94286, reading_difference_0c=-0.23, cheap_ratio_100c=1.1902, fine_ratio_100c=1.1821, reading_difference_100c=3.311
```

On the drawn design the function step reads codes 2.1 to 3.0 % low, and the error is not the same at every temperature: the cheap runs' LSB falls by 1 % from 25 to 100 C at slow, where the converged LSB stays within 0.1 %. The reading difference is the cheap run's reading on the converged run's relative slope, so the step alone moves the relative reading by -1.03 C at 0 C (typical) and 3.31 C at 100 C (slow), against the 0.2 C that the plan allowed for the step's non-uniformity. The converged codes agree with the model of `make calibration` at the same corners within 0.21 C at typical and 0.13 C at slow (doc/notes/model_agreement.md).

The first run of the target, on the schematic before the blocks were drawn, gave codes 5.1 % low at typical and 5.5 % low at slow at 25 and 100 C alike, with reading differences of 0.45 and 0.33 C at 100 C, about one LSB of the two runs' quantisation.

## Steps of the figure runs

The resolution bench takes W and the TDC LSB from block runs. Both were run once at tt, 1.2 V, 25 C on the schematic at several fixed gear steps.

| run | step | figure | CPU |
|---|---|---|---|
| pulse_width.sp | 20 ps | W 65.109 ns, lap 4.0383 ns | 34 s |
| pulse_width.sp | 10 ps | W 64.843 ns, lap 4.0222 ns | 60 s |
| pulse_width.sp | 5 ps | W 64.770 ns, lap 4.0178 ns | 113 s |
| tdc_lsb.sp | 5 ps | LSB 43.328 ps | 54 s |
| tdc_lsb.sp | 2.5 ps | LSB 43.194 ps | 101 s |

W at 10 ps is 0.11 % above 5 ps, and the LSB at 5 ps is 0.4 % above the 1 ps figure of the architecture (43.15 ps), so the bench uses 10 ps and 5 ps. The codes W / LSB at 15, 25 and 35 C were 1462.5, 1496.5 and 1530.9 (schematic), a straight line, so the bench runs 15 and 35 C only. With sense_ring and latch_bank extracted it gave W 71.816 and 75.681 ns, LSB 46.988 and 47.335 ps, and 0.2839 C per LSB (signoff sim at typical).

## Steps of the model's block runs

The model takes its parameters from three short decks (benches/model_lap.sp, model_width.sp and model_lsb.sp) with sense_ring, tdc_ring and latch_bank extracted. Each was run at tt, 1.2 V on the header and cells of a `signoff sim` run, by hand with ngspice, one thread a run and several runs beside it, so the CPU seconds are user and system time of each ngspice process on a loaded machine. The converged figure is the smallest gear step of each group.

| deck, temperature | start | step | figure | CPU |
|---|---|---|---|---|
| lap, 25 C | uic, arm at 10 ns | 20 ps gear | lap 4.5894 ns | 9.1 s |
| lap, 25 C | uic, arm at 10 ns | 10 ps gear | lap 4.5751 ns | 15.6 s |
| lap, 25 C | uic, arm at 10 ns | 5 ps gear | lap 4.5713 ns | 27.4 s |
| lap, 25 C | uic, arm at 10 ns | 2.5 ps gear | lap 4.5699 ns | 54.1 s |
| lap, 25 C | uic, arm at 10 ns | 20 ps trap | lap 4.5754 ns | 8.5 s |
| lap, 25 C | operating point, arm at 1 ns | 20 ps trap | lap 4.5754 ns (+0.12 %) | 6.9 s |
| lap, 25 C | operating point, arm at 1 ns | 2.5 ps gear | lap 4.5700 ns | 44.7 s |
| lap, 100 C | operating point, arm at 1 ns | 20 ps trap | lap 5.5140 ns (+0.09 %) | |
| lap, 100 C | operating point, arm at 1 ns | 2.5 ps gear | lap 5.5091 ns | |
| width, 25 C | uic, arm at 10 ns | 10 ps gear | W 73.7345 ns, lap 4.5751 ns | 66.1 s |
| width, 25 C | uic, arm at 10 ns | 20 ps trap | W 73.7385 ns, lap 4.5754 ns | 41.3 s |
| width, 25 C | operating point, arm at 1 ns | 20 ps trap | W 73.7371 ns, lap 4.5754 ns, start to done 76.17 ns | 34.1 s |
| LSB, 25 C | uic | 20 ps trap | 74.277 ps (+0.61 %) | 32.3 s |
| LSB, 25 C | uic | 15 ps trap | 74.077 ps (+0.34 %) | 35.8 s |
| LSB, 25 C | uic | 10 ps trap | 73.936 ps (+0.15 %) | 45.1 s |
| LSB, 25 C | uic | 10 ps gear | 74.214 ps (+0.53 %) | 50.2 s |
| LSB, 25 C | uic | 5 ps gear | 73.928 ps (+0.14 %) | 82.7 s |
| LSB, 25 C | uic | 1 ps gear | 73.825 ps | 375.0 s |
| LSB, 100 C | uic | 10 ps trap | 75.872 ps (+0.14 %) | 44.0 s |
| LSB, 100 C | uic | 1 ps gear | 75.765 ps | 411.5 s |
| LSB, 25 C, between clka falls | uic | 10 ps trap | 73.891 ps (+0.15 %) | 44.2 s |
| LSB, 25 C, between clka falls | uic | 1 ps gear | 73.780 ps | 292.0 s |
| LSB, 100 C, between clka falls | uic | 10 ps trap | 75.826 ps | 44.4 s |
| LSB at ff, 1.32 V, 0 C | uic | 10 ps trap | 49.333 ps (+0.34 %) | 36.2 s |
| LSB at ff, 1.32 V, 0 C | uic | 1 ps gear | 49.165 ps | 269.7 s |
| LSB at ff, 1.32 V, 0 C, between clka falls | uic | 10 ps trap | 49.303 ps (+0.28 %) | 30.7 s |
| width, 25 C | operating point, arm at 1 ns | 2.5 ps gear | W 73.6467 ns, lap 4.5699 ns, start to done 76.07 ns | 244.3 s |

The LSB rows without a note time the period between the second and third clka rises. The decks keep a 20 ps trapezoidal step for the lap and W runs (W 0.12 % above the 2.5 ps gear run, and W - 16 lap 0.530 against 0.528 ns) and 10 ps for the LSB, which is within 0.15 % of the converged figure at typical and 0.3 % at ff with 1.32 V and 0 C, where the LSB is shortest. The lap and width runs start from the operating point with arm at 1 ns, which gives the same lap as the uic start with its 10 ns of settling and costs less. The LSB run times the period between the second and third clka falls, because the first period after the enable edge is 0.8 % short (note on the first TDC period of the model's LSB run). The offset W - 16 lap is 0.53 ns at typical, so the step's error on the lap, which is the same in both runs, moves the offset by less than 0.1 ns.

### On the tdc block

The tdc block's LSB is 58 ps at typical and 38 ps at ff with 1.32 V and 0 C, so the LSB run was checked again on the decks that `make calibration` wrote (build/runs/calibration, tdc and sense_ring extracted), with the period between the second and third clka rises, since clka is low after the reset. Each run was made by hand with ngspice, four at a time beside other runs.

| deck | step | LSB | CPU |
|---|---|---|---|
| typical, 1.2 V, 25 C | 1 ps gear | 57.514 ps | |
| typical, 1.2 V, 25 C | 10 ps trap | 57.667 ps (+0.27 %) | 40.1 s |
| typical, 1.2 V, 25 C | 8 ps trap | 57.609 ps (+0.17 %) | 45.2 s |
| ff, 1.32 V, 0 C | 1 ps gear | 38.420 ps | 193.8 s |
| ff, 1.32 V, 0 C | 10 ps trap | 38.646 ps (+0.59 %) | 30.5 s |
| ff, 1.32 V, 0 C | 8 ps trap | 38.562 ps (+0.37 %) | 35.9 s |

At 10 ps the LSB read 0.59 % long at ff, 1.32 V, 0 C, over the 0.5 % that figure runs may take, so the LSB run now uses 8 ps, which holds 0.37 %.

## Model of the five corners at three supplies

`make calibration` (`python3 scripts/calibration_constants.py`) ran the model's block runs (bench model_blocks, without .noise, tdc and sense_ring extracted, the LSB run at 8 ps) at the five corners of the lock, each at 1.08, 1.2 and 1.32 V, 15 runs of 8 decks, beside `make corners` and other runs on the 8 cores. It fitted the slopes on tt, ss and ff at 1.2 V and wrote rtl/calibration_constants.svh and the recorded runs tests/cases/model_parameters.json. It printed:

```
reference codes: SS 1404, TT 1735, FF 2160
thresholds: SS below 1569, FF above 1947
slope FF fast below: 4415
slope FF fast above: 4339
slope FF fine below: 4361
slope FF fine above: 4324
slope SS fast below: 4857
slope SS fast above: 4658
slope SS fine below: 4852
slope SS fine above: 4598
slope TT fast below: 4490
slope TT fast above: 4372
slope TT fine below: 4458
slope TT fine above: 4336
corner   vdd    class  reference  fast worst C  fine worst C
typical  1.08   SS          1376         12.6          11.9
slow     1.08   SS          1081          8.9           8.5
fast     1.08   TT          1754          6.7           6.5
sf       1.08   SS          1401         11.3          10.5
fs       1.08   SS          1342         12.6          12.0
typical  1.20   TT          1735          0.3           0.2
slow     1.20   SS          1404          0.6           0.5
fast     1.20   FF          2160          0.3           0.1
sf       1.20   TT          1770          1.7           1.9
fs       1.20   TT          1697          0.3           0.2
typical  1.32   FF          2085          6.2           6.0
slow     1.32   TT          1720         10.3          10.3
fast     1.32   FF          2553          5.5           5.5
sf       1.32   FF          2126          8.4           8.0
fs       1.32   FF          2044          5.8           5.7
```

At 1.2 V the calibrated error is 1.9 C at most (sf, fine), against 3.5 C. Away from 1.2 V the reference code crosses the class thresholds and the relative rise changes, so the readings move by 5.5 to 12.6 C. The calibrated-error row is specified at 1.2 V, and these figures are for the datasheet. The faster TDC raised every reference code by about 28 %, and the thresholds moved with the class codes.

## Newcomer run of make typical

`make typical MODE=fast TEMP=25` ran on a fresh clone of 8c79ab4 with an empty HOME (`env -i`, with PATH and PDK_ROOT only) and nothing else on the machine. It built the cell netlists, the co-simulated logic and the two drawn blocks, then converted with raw code 1215 and 77.205 ns from start to done, in 3 minutes 47 seconds of wall time and 228 CPU-seconds. The same run on a fresh clone of f5d091a had taken 3 minutes 28 seconds with the same figures. Its last lines were:

```
convert typical temp=25.0: t_start=1.4011e-07, t_done=2.1731e-07, t_capture=4.4006e-07, close_first=1.4966e-07, close_last=1.8673e-07, clka_first=1.4499e-07, clka_last=1.8432e-07, done_at_start=1.0499e-07, t_pulse_end=2.1542e-07, converted=1, raw_code=1215, t_conv_ns=77.205, t_capture_ns=299.95, lap_ns=4.6341, t_lsb_ps=61.459, done_in_order=1
row function_typical, met on the schematic: 1 (at least 1) at typical temp=25.0
row function_corners, met on the schematic: 1 (at least 1) at typical temp=25.0
Not a sign-off. Schematic of sg13g2_buf_2, sg13g2_inv_1, tdc_leaf, tdc_buf, nand2 and 6 more; runs in build/runs/typical/spec
```

`signoff sim` says "met on the schematic" because the run was not a sign-off, and it names the leaf cells that have no layout. sense_ring and the tdc block were extracted from their GDS in this run.

## Corners on the tdc block

`make corners MODE=fast JOBS=6` ran once on the tdc block (shared-diffusion slice, LSB 59 ps at tt, tdc and sense_ring extracted, the wires of the floorplan in the netlists): one fast conversion at tt, ss, ff, sf and fs, at 1.08, 1.2 and 1.32 V, and at 0 to 100 C, 75 runs beside `make calibration`, the freeze sweep and other runs on the 8 cores. 74 runs converted with done in order. The run at sf, 1.08 V, 75 C stopped at 242.16 ns with `Timestep too small`, 3 ns after its pulse had ended, while the lap counter, which runs on with the sensing ring until arm falls, toggled its first two stages. Its deck run again by hand with the truncation tolerance at 6 in place of 7 converted with raw code 1281, 100.9 ns from start to done, done in order (note on the time step too small). The code rises with temperature in every row, by 45 LSB at least between neighbouring temperatures, and lies from 962 to 1662. The longest conversion is 123.6 ns from start to done (ss, 1.08 V, 100 C), and the code is registered 300 ns after start, or 400 ns where start to done is just over one clk period. Each cell gives the raw code and start to done.

| tt | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 1067, 85.8 ns | 1121, 91.3 ns | 1197, 96.7 ns | 1280, 102.3 ns | 1361, 107.9 ns |
| 1.20 V | 1151, 72.4 ns | 1215, 77.2 ns | 1286, 82.2 ns | 1362, 87.2 ns | 1438, 92.4 ns |
| 1.32 V | 1223, 63.1 ns | 1288, 67.4 ns | 1356, 71.9 ns | 1426, 76.5 ns | 1497, 81.3 ns |

| ss | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 962, 98.9 ns | 1024, 105.1 ns | 1080, 111.4 ns | 1125, 117.6 ns | 1191, 123.6 ns |
| 1.20 V | 1057, 81.9 ns | 1115, 87.3 ns | 1166, 92.9 ns | 1222, 98.5 ns | 1288, 104.1 ns |
| 1.32 V | 1135, 70.4 ns | 1186, 75.2 ns | 1238, 80.1 ns | 1296, 85.2 ns | 1356, 90.4 ns |

| ff | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 1190, 74.7 ns | 1280, 79.6 ns | 1362, 84.6 ns | 1445, 89.6 ns | 1529, 94.7 ns |
| 1.20 V | 1278, 64.0 ns | 1359, 68.4 ns | 1443, 72.9 ns | 1525, 77.6 ns | 1606, 82.3 ns |
| 1.32 V | 1350, 56.6 ns | 1425, 60.5 ns | 1504, 64.6 ns | 1582, 68.8 ns | 1662, 73.1 ns |

| sf | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 1074, 85.3 ns | 1140, 90.5 ns | 1215, 95.8 ns | stopped, time step too small | 1366, 106.8 ns |
| 1.20 V | 1166, 71.9 ns | 1232, 76.5 ns | 1305, 81.4 ns | 1378, 86.4 ns | 1452, 91.4 ns |
| 1.32 V | 1241, 62.7 ns | 1306, 66.9 ns | 1372, 71.2 ns | 1443, 75.7 ns | 1515, 80.4 ns |

| fs | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 1055, 86.7 ns | 1119, 92.3 ns | 1189, 98.0 ns | 1263, 103.6 ns | 1340, 109.3 ns |
| 1.20 V | 1139, 73.0 ns | 1208, 78.0 ns | 1280, 83.1 ns | 1351, 88.3 ns | 1424, 93.6 ns |
| 1.32 V | 1212, 63.6 ns | 1279, 68.0 ns | 1347, 72.6 ns | 1417, 77.4 ns | 1487, 82.3 ns |

## Fine conversion at ff, 1.32 V, 100 C

`signoff sim signoff/thermometer.toml convert_fine --corner fast --samples 0` on the tdc block converted with raw code 13,233, done in order, 566.5 ns from start to done and registered 800 ns after start. The TDC runs fastest here, so this is the largest fine code of the design, and each coarse counter holds 206, under half of the 512 at which a 9-bit counter wraps.

## Mismatch at the slow corner on the tdc block

`make mc VDD=1.08` (`signoff sim signoff/thermometer.toml convert --corner slow --samples 30 --at vdd=1.08`) ran once on the tdc block, the same 30 fixed-seed samples as the row mismatch_converts. Every sample converted with done in order.

| figure | nominal | 30 samples |
|---|---|---|
| raw code | 962 | 956 to 969 (sigma 3.59 LSB) |
| start to done | 98.95 ns | 98.50 to 99.37 ns |
| start to capture | 299.93 ns | 299.92 to 299.93 ns |
| lap in the circuit | 5.907 ns | 5.88 to 5.93 ns |
| TDC LSB in the circuit | 99.18 ps | 98.61 to 99.61 ps |

Start to done is now just under one clk period at the slow corner, so the code is registered 300 ns after start. The lap and the LSB are those of the function step, which reads them long (section on step convergence).

## Crossings of the ranges on the tdc block

`make crossings` ran once on the tdc block (tdc and sense_ring extracted). It runs the convert, reference, dnl and latch decks of signoff/thermometer.toml and each drawn block's own bench at ss with 1.32 V and 0 C, ff with 1.08 V and 100 C, and ff with 1.32 V and 0 C, where the TDC and its counters run fastest. Every run passed, and the target ended with exit 0. The design has no passive device, so a crossing of passives against transistors does not arise.

| run | ss, 1.32 V, 0 C | ff, 1.08 V, 100 C | ff, 1.32 V, 0 C |
|---|---|---|---|
| convert: code, start to done, start to capture | 1135, 70.4 ns, 300 ns | 1529, 94.7 ns, 300 ns | 1350, 56.6 ns, 300 ns |
| convert_ref: code, start to done, start to capture | 1653, 202.4 ns, 500 ns | 1666, 202.8 ns, 500 ns | 2468, 201.9 ns, 500 ns |
| dnl: worst bin, freeze errors, period | 0.028 LSB, 0, 3.68 ns | 0.028 LSB, 0, 3.71 ns | 0.027 LSB, 0, 2.52 ns |
| latch_resolve, latches right at 20 mV | 32 | 32 | 32 |
| sense_ring lap (3 to 7.5 ns) | 4.02 ns | 5.45 ns | 3.24 ns |
| tdc ring period, all cells enabled (1 to 3.97 ns) | 3.71 ns | 3.77 ns | 2.51 ns |

The fastest TDC gives the largest reference code, 2468, well inside the 17-bit raw code. The ring's period at ff, 1.08 V, 100 C is 0.20 ns under its row's maximum.

## DNL record at typical on the tdc block

`make dnl_record` (`signoff sim signoff/thermometer.toml dnl --corner typical --samples 30`, tdc extracted) ran the dnl deck for the 30 fixed-seed samples and the run without mismatch, with two jobs, in 7 min 48 s and 15.0 CPU-minutes. Every freeze word was right. The worst bin of a sample lay between 0.061 and 0.163 LSB (sample 13), and the run without mismatch gave 0.029 LSB. The DNL plot of the datasheet is drawn from these runs' bin widths.

## Controller through the stock flow

`make flow` and the flow bench run the same configuration (flow/controller), and with one seed they give the same figures. Before the whole CI run, the flow bench in `signoff sim signoff/thermometer.toml flow` at 35 % utilisation gave no route violation, 72.39 / 76.58 ns of setup slack and 0.343 / 0.114 ns of hold slack at the slow / fast Liberty corners, and 23.0 uW for the routed controller (174.1 uW ungated). The power bench at typical then gave 26.366 uW in all (core 3.128, clk buffer 0.239, controller 23.0). At 55 % utilisation the die is 330 um square in place of 404, with 72.25 / 76.53 ns and 0.352 / 0.115 ns and 22.88 uW (173.2 uW ungated) in the flow script run by hand. The whole CI run of 79c5ba8 gave the 55 % figures again in the flow bench (no route violation, 72.25 / 76.53 ns and 0.352 / 0.115 ns, 22.88 uW), and the power row read 26.24 uW (core 3.128, clk buffer 0.239, controller 22.88). That run's CPU table left out the flow's own processes, because OpenROAD runs as openroad.bin and the monitor did not know that name.

## Runs on the two drawn TDC blocks

These runs were made before the TDC ring and its latches became one block, with the generator slice of the TDC ring (LSB 74 ps at tt) and the latch bank drawn apart, and are kept as they printed.

### Fine and reference conversions at ss, 1.08 V, 100 C

`signoff sim signoff/thermometer.toml convert_fine --corner slow --at temp=100` on the schematic, with the 3 us window: converted with code 11343, 831.97 ns from start to done and 1099.9 ns from start to capture, done in order. It cost 18.1 CPU-minutes.

### Reference conversion at ss, 1.08 V, 100 C

`signoff sim signoff/thermometer.toml convert_ref --corner slow --at temp=100`, with all three drawn blocks extracted: converted with code 777, 203.8 ns from start to done and 499.9 ns from start to capture, done in order. The first attempt was voided, because the deck's lap measure found no edge of the sensing ring, which stays off in a reference conversion. The lap now reads 0 there, and the bench lists those two measures as allowed to fail.

### Mismatch at the slow corner

`signoff sim signoff/thermometer.toml convert --corner slow --samples 30`, the run of the mismatch_converts row, with all three drawn blocks extracted, four drivers on arm_core and the first clk edge at 40 ns (doc/notes/arm_first_edge.md). It ran with the latch bank of the one-row generator, before the compact latch slice. Every sample converted with done in order. The same run with one driver on arm_core had stopped in samples 12 and 18 at 40.7 ns.

| figure | nominal | 30 samples |
|---|---|---|
| raw code | 758 | 754 to 762 (sigma 2.36 LSB) |
| start to done | 100.69 ns | 100.29 to 101.10 ns |
| start to capture | 400.04 ns | 400.02 to 400.08 ns |
| lap in the circuit | 6.015 ns | 5.991 to 6.042 ns |
| TDC LSB in the circuit | 128.2 ps | 127.8 to 128.9 ps |

Start to done is just over one clk period here, so the synchronised done is captured one edge later than at the faster corners.

The same row in the whole CI run of 9d98456, with the compact latch slice, converted in all 30 samples with codes 764 to 772 (sigma 2.25 LSB) and 100.26 to 101.04 ns from start to done.

### Crossings of the ranges

`make crossings` ran once on the present design (compact latch slice, four arm drivers, drawn blocks extracted). It runs the convert, reference and dnl decks of signoff/thermometer.toml and each drawn block's own bench at ss with 1.32 V and 0 C, ff with 1.08 V and 100 C, and ff with 1.32 V and 0 C, where the TDC and its counters run fastest. Every run passed. The design has no passive device, so a crossing of passives against transistors does not arise.

| run | ss, 1.32 V, 0 C | ff, 1.08 V, 100 C | ff, 1.32 V, 0 C |
|---|---|---|---|
| convert: code, start to done, start to capture | 899, 71.5 ns, 300 ns | 1196, 96.4 ns, 300 ns | 1081, 57.5 ns, 300 ns |
| convert_ref: code, start to done | 1301, 202.4 ns | 1278, 203.0 ns | 1942, 201.8 ns |
| dnl: worst bin, freeze errors, period | 0.050 LSB, 0, 4.71 ns | 0.051 LSB, 0, 4.72 ns | 0.051 LSB, 0, 3.18 ns |
| sense_ring lap (3 to 7.5 ns) | 4.17 ns | 5.64 ns | 3.36 ns |
| tdc_ring period, all cells enabled (1 to 4.5 ns) | 4.39 ns | 4.42 ns | 2.96 ns |
| latch_bank, latches right at 20 mV | 32 | 32 | 32 |

The fastest TDC gives the largest reference code, 1942, well inside the 17-bit raw code. The TDC ring's period at ff, 1.08 V, 100 C is 0.08 ns under its row's maximum.

### Corners

`make corners MODE=fast` ran whole on the present design (compact latch slice, four arm drivers, drawn blocks extracted): one fast conversion at tt, ss, ff, sf and fs, at 1.08, 1.2 and 1.32 V, and at 0 to 100 C, 75 runs. It was run in parts, so its runs sit in four output folders. The three ff runs at 100 C were stopped with their process by mistake and run again alone. The fs runs were run again after the fix of the start edge (doc/notes/start_uic_glitch.md), with the same codes and the conversion times below; every other run is unaffected, because its start edge was found at 140.1 ns.

Every run converted with done in order. The code rises with temperature in every column, by 45 LSB at least between neighbouring temperatures. The longest conversion is 125.8 ns (ss, 1.08 V, 100 C), and the code is registered 300 ns after start, or 400 ns where start to done is just over one clk period. Each cell gives the raw code and start to done.

| tt | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 849, 87.3 ns | 907, 92.8 ns | 967, 98.5 ns | 1024, 104.3 ns | 1070, 110.2 ns |
| 1.20 V | 920, 73.6 ns | 976, 78.5 ns | 1033, 83.6 ns | 1091, 88.8 ns | 1146, 94.2 ns |
| 1.32 V | 977, 64.1 ns | 1031, 68.5 ns | 1087, 73.1 ns | 1142, 77.8 ns | 1199, 82.7 ns |

| ss | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 768, 100.7 ns | 814, 106.9 ns | 864, 113.2 ns | 916, 119.5 ns | 970, 125.8 ns |
| 1.20 V | 840, 83.2 ns | 888, 88.7 ns | 936, 94.4 ns | 986, 100.1 ns | 1039, 105.9 ns |
| 1.32 V | 899, 71.5 ns | 944, 76.4 ns | 990, 81.4 ns | 1039, 86.6 ns | 1089, 91.9 ns |

| ff | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 955, 76.1 ns | 1018, 81.0 ns | 1071, 86.3 ns | 1133, 91.4 ns | 1196, 96.4 ns |
| 1.20 V | 1023, 65.2 ns | 1086, 69.7 ns | 1143, 74.4 ns | 1203, 79.1 ns | 1261, 83.9 ns |
| 1.32 V | 1081, 57.5 ns | 1142, 61.6 ns | 1203, 65.7 ns | 1261, 70.1 ns | 1318, 74.5 ns |

| sf | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 861, 86.6 ns | 917, 92.0 ns | 976, 97.5 ns | 1037, 103.2 ns | 1089, 108.9 ns |
| 1.20 V | 934, 73.1 ns | 989, 77.8 ns | 1044, 82.8 ns | 1103, 87.8 ns | 1161, 93.0 ns |
| 1.32 V | 991, 63.7 ns | 1044, 68.0 ns | 1097, 72.4 ns | 1153, 77.0 ns | 1208, 81.7 ns |

| fs | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 837, 88.1 ns | 893, 93.8 ns | 953, 99.7 ns | 1009, 105.6 ns | 1058, 111.6 ns |
| 1.20 V | 908, 74.1 ns | 963, 79.2 ns | 1019, 84.4 ns | 1073, 89.9 ns | 1129, 95.3 ns |
| 1.32 V | 965, 64.5 ns | 1019, 69.0 ns | 1074, 73.8 ns | 1129, 78.6 ns | 1183, 83.7 ns |

### Fine conversions at the corners

Every run of `make corners MODE=fine` was made on the drawn design (compact latch slice, four arm drivers, drawn blocks extracted, commit 838f174): one fine conversion at tt, ss, ff, sf and fs, at 1.08, 1.2 and 1.32 V, and at 0 to 100 C, 75 runs. The target makes them in one `signoff sim` call; here they were made as `signoff sim signoff/thermometer.toml convert_fine` with one corner, supply and temperature each, eight at a time, the ten marked * first. Every run converted with done in order and was registered within the 3 us window, at most 1200 ns after start. The codes lie from 6094 to 10493, and the code rises with temperature in every row, by 362 LSB at least between neighbouring temperatures. The longest conversion is 972.1 ns from start to done (ss, 1.08 V, 100 C), against 4 us. Each cell gives the raw code and start to done. The TDC ring's turn lanes were drawn three other ways afterwards and left as they were (note on the wiring load of the drawn TDC ring), so these runs are on the design that CI runs.

| tt | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 6744, 672.7 ns* | 7203, 716.4 ns | 7687, 761.3 ns | 8132, 807.0 ns | 8528, 852.9 ns* |
| 1.20 V | 7311, 567.7 ns | 7758, 606.2 ns | 8219, 646.3 ns | 8677, 687.5 ns | 9112, 729.3 ns |
| 1.32 V | 7765, 494.8 ns* | 8199, 529.3 ns | 8638, 565.3 ns | 9089, 602.4 ns | 9545, 640.3 ns* |

| ss | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 6094, 774.5 ns* | 6463, 823.2 ns | 6860, 873.1 ns | 7280, 923.1 ns | 7699, 972.1 ns* |
| 1.20 V | 6672, 641.4 ns | 7048, 684.4 ns | 7433, 728.3 ns | 7838, 773.4 ns | 8256, 818.9 ns |
| 1.32 V | 7142, 552.0 ns* | 7504, 589.8 ns | 7876, 629.0 ns | 8260, 669.4 ns | 8659, 710.9 ns* |

| ff | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 7587, 587.4 ns | 8085, 627.1 ns | 8527, 667.8 ns | 9013, 707.7 ns | 9517, 747.4 ns* |
| 1.20 V | 8138, 503.8 ns | 8636, 539.0 ns | 9102, 575.8 ns | 9551, 613.2 ns | 10032, 650.2 ns |
| 1.32 V | 8589, 444.5 ns* | 9080, 476.1 ns | 9566, 509.1 ns | 10034, 543.2 ns | 10493, 577.7 ns |

| sf | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 6835, 667.5 ns | 7290, 709.9 ns | 7762, 753.2 ns | 8241, 797.5 ns | 8672, 842.4 ns |
| 1.20 V | 7423, 563.7 ns | 7858, 601.1 ns | 8307, 639.7 ns | 8770, 679.5 ns | 9234, 719.8 ns |
| 1.32 V | 7883, 491.6 ns | 8300, 525.0 ns | 8730, 559.9 ns | 9171, 595.9 ns | 9614, 632.5 ns |

| fs | 0 C | 25 C | 50 C | 75 C | 100 C |
|---|---|---|---|---|---|
| 1.08 V | 6651, 679.1 ns | 7093, 724.0 ns | 7568, 770.2 ns | 8010, 817.7 ns | 8420, 864.4 ns |
| 1.20 V | 7213, 572.1 ns | 7655, 612.0 ns | 8106, 653.1 ns | 8545, 695.6 ns | 8972, 739.0 ns |
| 1.32 V | 7672, 498.2 ns | 8102, 533.8 ns | 8542, 570.9 ns | 8981, 609.0 ns | 9411, 648.0 ns |

### Fine conversions with mismatch

`make mc_fine` ran three fixed-seed mismatch samples of a fine conversion at ss, 1.08 V, at 0 C and at 100 C, on the present design. All six converted with done in order.

| temperature | codes | start to done | start to capture |
|---|---|---|---|
| 0 C | 6106 to 6123 | 773.7 to 775.4 ns | 1000 ns |
| 100 C | 7719 to 7742 | 971.8 to 973.9 ns | 1200 ns |

The spread of 17 and 23 LSB is about 0.3 % of the code, against about 1 % of the fast code over the 30 fast samples, because the fine pulse averages eight times more laps.

## Earlier runs

Every run in this part is on the first cut's schematic (xschem leaf cells, SPICE blocks with estimated wire loads), with the sequencer and decoder co-simulated in Icarus. Each section gives what the target printed, failures included.

### Mismatch at the slow corner

`make mc VDD=1.08` runs 30 fixed-seed mismatch samples at ss, 1.08 V and 0 C, with the arm buffer in the core and the clk-level fix in the wrapper. Every sample converted, with codes from 1122 to 1136 (3.6 LSB sigma, about 1.1 C) and conversion times from 86.2 to 87.0 ns. It printed:

```
convert slow vdd=1.08: t_start=2.0513e-07, t_done=2.9172e-07, done_at_start=9.978e-09, t_pulse_end=2.8922e-07, converted=1, raw_code=1129, t_conv_ns=86.591, done_in_order=1
convert slow vdd=1.08 mismatch: t_start=2.0513e-07..2.0514e-07(sigma 2.19e-12), t_done=2.9133e-07..2.9213e-07(sigma 1.79e-10), done_at_start=9.367e-09..1.0572e-08(sigma 3.32e-10), t_pulse_end=2.8885e-07..2.8961e-07(sigma 1.69e-10), converted=1, raw_code=1122..1136(sigma 3.63), t_conv_ns=86.188..86.993(sigma 0.179), done_in_order=1
row mismatch_converts, met on the schematic: 1 (at least 1) at slow vdd=1.08 sample 1; 30 values from 1 to 1
```

Two earlier runs of the same target stopped in some samples with a time step too small (see the notes on the arm edge and on the unknown clk).

### Corners

`make corners MODE=fast` runs one fast conversion at tt, ss, ff, sf and fs, at 1.08, 1.2 and 1.32 V, and at 0, 25, 50, 75 and 100 C, 75 runs in all. It was run once, with its first eight runs at nice 19 beside a whole `.ci/run`.

- 57 runs converted, with done in order and a valid code.
- The first eight runs (tt at 0, 25 and 50 C) had not finished after the bench's 45 minutes, because they got little of the machine while the sign-off ran. They were run again alone (below).
- The ten runs at ss and sf with 1.32 V printed converted = 0 with a raw code and done in order. The decks stopped at 0.6 V on the converted flag but judged it against half the supply, 0.66 V at 1.32 V (doc/notes/converted_stop_level.md). The stop level is now 0.9 V, and two of them were run again with it (below).

Over the runs that converted, the code rises with temperature at every corner and supply, and the longest conversion is 108.2 ns (ss, 1.08 V, 100 C). At 25 C the code moves by 177 to 190 LSB from 1.08 to 1.32 V at ss, ff, sf and fs, which is the supply sensitivity of the stretch row. It printed:

```
convert typical temp=0.0 vdd=1.08: ngspice had not finished after 45 minutes (patience = 3 triples every time-out); see build/runs/corners/spec/convert/typical_temp_0.0_vdd_1.08/run.log
convert typical temp=0.0 vdd=1.2: ngspice had not finished after 45 minutes (patience = 3 triples every time-out); see build/runs/corners/spec/convert/typical_temp_0.0_vdd_1.2/run.log
convert typical temp=0.0 vdd=1.32: ngspice had not finished after 45 minutes (patience = 3 triples every time-out); see build/runs/corners/spec/convert/typical_temp_0.0_vdd_1.32/run.log
convert typical temp=25.0 vdd=1.08: ngspice had not finished after 45 minutes (patience = 3 triples every time-out); see build/runs/corners/spec/convert/typical_temp_25.0_vdd_1.08/run.log
convert typical temp=25.0 vdd=1.2: ngspice had not finished after 45 minutes (patience = 3 triples every time-out); see build/runs/corners/spec/convert/typical_temp_25.0_vdd_1.2/run.log
convert typical temp=25.0 vdd=1.32: ngspice had not finished after 45 minutes (patience = 3 triples every time-out); see build/runs/corners/spec/convert/typical_temp_25.0_vdd_1.32/run.log
convert typical temp=50.0 vdd=1.08: ngspice had not finished after 45 minutes (patience = 3 triples every time-out); see build/runs/corners/spec/convert/typical_temp_50.0_vdd_1.08/run.log
convert typical temp=50.0 vdd=1.2: ngspice had not finished after 45 minutes (patience = 3 triples every time-out); see build/runs/corners/spec/convert/typical_temp_50.0_vdd_1.2/run.log
convert typical temp=50.0 vdd=1.32: t_start=2.051e-07, t_done=2.6897e-07, done_at_start=2.7313e-07, t_pulse_end=2.672e-07, converted=1, raw_code=1584, t_conv_ns=63.869, done_in_order=1
convert typical temp=75.0 vdd=1.08: t_start=2.0512e-07, t_done=2.9551e-07, done_at_start=7.3933e-07, t_pulse_end=2.9305e-07, converted=1, raw_code=1493, t_conv_ns=90.388, done_in_order=1
convert typical temp=75.0 vdd=1.2: t_start=2.0511e-07, t_done=2.8251e-07, done_at_start=7.0504e-07, t_pulse_end=2.8039e-07, converted=1, raw_code=1589, t_conv_ns=77.403, done_in_order=1
convert typical temp=75.0 vdd=1.32: t_start=2.051e-07, t_done=2.7319e-07, done_at_start=7.0568e-07, t_pulse_end=2.713e-07, converted=1, raw_code=1665, t_conv_ns=68.086, done_in_order=1
convert typical temp=100.0 vdd=1.08: t_start=2.0512e-07, t_done=3.0058e-07, done_at_start=1.9982e-06, t_pulse_end=2.98e-07, converted=1, raw_code=1581, t_conv_ns=95.457, done_in_order=1
convert typical temp=100.0 vdd=1.2: t_start=2.0511e-07, t_done=2.8718e-07, done_at_start=1.8805e-06, t_pulse_end=2.8494e-07, converted=1, raw_code=1673, t_conv_ns=82.073, done_in_order=1
convert typical temp=100.0 vdd=1.32: t_start=2.051e-07, t_done=2.7752e-07, done_at_start=1.8455e-06, t_pulse_end=2.7552e-07, converted=1, raw_code=1747, t_conv_ns=72.415, done_in_order=1
convert slow temp=0.0 vdd=1.08: t_start=2.0513e-07, t_done=2.9172e-07, done_at_start=9.978e-09, t_pulse_end=2.8922e-07, converted=1, raw_code=1129, t_conv_ns=86.591, done_in_order=1
convert slow temp=0.0 vdd=1.2: t_start=2.0512e-07, t_done=2.7681e-07, done_at_start=1.1966e-08, t_pulse_end=2.7476e-07, converted=1, raw_code=1236, t_conv_ns=71.694, done_in_order=1
convert slow temp=0.0 vdd=1.32: t_start=2.0511e-07, t_done=2.6688e-07, done_at_start=1.5162e-08, t_pulse_end=2.6512e-07, converted=0, raw_code=1325, t_conv_ns=61.775, done_in_order=1
convert slow temp=25.0 vdd=1.08: t_start=2.0513e-07, t_done=2.9698e-07, done_at_start=1.5099e-08, t_pulse_end=2.9437e-07, converted=1, raw_code=1201, t_conv_ns=91.848, done_in_order=1
convert slow temp=25.0 vdd=1.2: t_start=2.0512e-07, t_done=2.8159e-07, done_at_start=1.7344e-08, t_pulse_end=2.7941e-07, converted=1, raw_code=1305, t_conv_ns=76.466, done_in_order=1
convert slow temp=25.0 vdd=1.32: t_start=2.0511e-07, t_done=2.7114e-07, done_at_start=2.1331e-08, t_pulse_end=2.6926e-07, converted=0, raw_code=1390, t_conv_ns=66.034, done_in_order=1
convert slow temp=50.0 vdd=1.08: t_start=2.0514e-07, t_done=3.0236e-07, done_at_start=3.1431e-08, t_pulse_end=2.996e-07, converted=1, raw_code=1273, t_conv_ns=97.226, done_in_order=1
convert slow temp=50.0 vdd=1.2: t_start=2.0512e-07, t_done=2.865e-07, done_at_start=3.3044e-08, t_pulse_end=2.8419e-07, converted=1, raw_code=1377, t_conv_ns=81.375, done_in_order=1
convert slow temp=50.0 vdd=1.32: t_start=2.0511e-07, t_done=2.7554e-07, done_at_start=3.7617e-08, t_pulse_end=2.7355e-07, converted=0, raw_code=1459, t_conv_ns=70.429, done_in_order=1
convert slow temp=75.0 vdd=1.08: t_start=2.0514e-07, t_done=3.0781e-07, done_at_start=8.7705e-08, t_pulse_end=3.0494e-07, converted=1, raw_code=1349, t_conv_ns=102.68, done_in_order=1
convert slow temp=75.0 vdd=1.2: t_start=2.0512e-07, t_done=2.9149e-07, done_at_start=8.5223e-08, t_pulse_end=2.8907e-07, converted=1, raw_code=1450, t_conv_ns=86.37, done_in_order=1
convert slow temp=75.0 vdd=1.32: t_start=2.0511e-07, t_done=2.8014e-07, done_at_start=8.8976e-08, t_pulse_end=2.7802e-07, converted=0, raw_code=1530, t_conv_ns=75.027, done_in_order=1
convert slow temp=100.0 vdd=1.08: t_start=2.0514e-07, t_done=3.1332e-07, done_at_start=2.8044e-07, t_pulse_end=3.1033e-07, converted=1, raw_code=1428, t_conv_ns=108.18, done_in_order=1
convert slow temp=100.0 vdd=1.2: t_start=2.0512e-07, t_done=2.965e-07, done_at_start=2.6193e-07, t_pulse_end=2.9396e-07, converted=1, raw_code=1526, t_conv_ns=91.379, done_in_order=1
convert slow temp=100.0 vdd=1.32: t_start=2.0511e-07, t_done=2.8475e-07, done_at_start=2.591e-07, t_pulse_end=2.8252e-07, converted=0, raw_code=1603, t_conv_ns=79.639, done_in_order=1
convert fast temp=0.0 vdd=1.08: t_start=2.0511e-07, t_done=2.7161e-07, done_at_start=2.916e-07, t_pulse_end=2.6978e-07, converted=1, raw_code=1377, t_conv_ns=66.496, done_in_order=1
convert fast temp=0.0 vdd=1.2: t_start=2.051e-07, t_done=2.6229e-07, done_at_start=3.0879e-07, t_pulse_end=2.607e-07, converted=1, raw_code=1476, t_conv_ns=57.189, done_in_order=1
convert fast temp=0.0 vdd=1.32: t_start=2.051e-07, t_done=2.5573e-07, done_at_start=3.45e-07, t_pulse_end=2.5431e-07, converted=1, raw_code=1558, t_conv_ns=50.634, done_in_order=1
convert fast temp=25.0 vdd=1.08: t_start=2.0511e-07, t_done=2.7598e-07, done_at_start=7.452e-07, t_pulse_end=2.7405e-07, converted=1, raw_code=1468, t_conv_ns=70.868, done_in_order=1
convert fast temp=25.0 vdd=1.2: t_start=2.051e-07, t_done=2.6628e-07, done_at_start=7.5085e-07, t_pulse_end=2.6459e-07, converted=1, raw_code=1566, t_conv_ns=61.177, done_in_order=1
convert fast temp=25.0 vdd=1.32: t_start=2.051e-07, t_done=2.5932e-07, done_at_start=7.9353e-07, t_pulse_end=2.578e-07, converted=1, raw_code=1646, t_conv_ns=54.223, done_in_order=1
convert fast temp=50.0 vdd=1.08: t_start=2.0511e-07, t_done=2.8045e-07, done_at_start=1.9325e-06, t_pulse_end=2.7841e-07, converted=1, raw_code=1561, t_conv_ns=75.337, done_in_order=1
convert fast temp=50.0 vdd=1.2: t_start=2.051e-07, t_done=2.7039e-07, done_at_start=1.8963e-06, t_pulse_end=2.686e-07, converted=1, raw_code=1657, t_conv_ns=65.291, done_in_order=1
convert fast temp=50.0 vdd=1.32: t_start=2.051e-07, t_done=2.6312e-07, done_at_start=1.9384e-06, t_pulse_end=2.6151e-07, converted=1, raw_code=1734, t_conv_ns=58.025, done_in_order=1
convert fast temp=75.0 vdd=1.08: t_start=2.0511e-07, t_done=2.851e-07, done_at_start=4.8434e-06, t_pulse_end=2.8295e-07, converted=1, raw_code=1656, t_conv_ns=79.992, done_in_order=1
convert fast temp=75.0 vdd=1.2: t_start=2.051e-07, t_done=2.746e-07, done_at_start=4.6902e-06, t_pulse_end=2.727e-07, converted=1, raw_code=1748, t_conv_ns=69.496, done_in_order=1
convert fast temp=75.0 vdd=1.32: t_start=2.051e-07, t_done=2.6699e-07, done_at_start=4.7074e-06, t_pulse_end=2.6528e-07, converted=1, raw_code=1823, t_conv_ns=61.892, done_in_order=1
convert fast temp=100.0 vdd=1.08: t_start=2.0511e-07, t_done=2.8977e-07, done_at_start=1.1563e-05, t_pulse_end=2.875e-07, converted=1, raw_code=1751, t_conv_ns=84.654, done_in_order=1
convert fast temp=100.0 vdd=1.2: t_start=2.051e-07, t_done=2.7888e-07, done_at_start=1.112e-05, t_pulse_end=2.7687e-07, converted=1, raw_code=1839, t_conv_ns=73.778, done_in_order=1
convert fast temp=100.0 vdd=1.32: t_start=2.051e-07, t_done=2.7094e-07, done_at_start=1.1044e-05, t_pulse_end=2.6912e-07, converted=1, raw_code=1911, t_conv_ns=65.838, done_in_order=1
convert sf temp=0.0 vdd=1.08: t_start=2.0512e-07, t_done=2.8007e-07, done_at_start=1.1472e-07, t_pulse_end=2.7792e-07, converted=1, raw_code=1253, t_conv_ns=74.948, done_in_order=1
convert sf temp=0.0 vdd=1.2: t_start=2.0511e-07, t_done=2.686e-07, done_at_start=1.1707e-07, t_pulse_end=2.6678e-07, converted=1, raw_code=1360, t_conv_ns=63.492, done_in_order=1
convert sf temp=0.0 vdd=1.32: t_start=2.051e-07, t_done=2.6067e-07, done_at_start=1.2682e-07, t_pulse_end=2.5907e-07, converted=0, raw_code=1446, t_conv_ns=55.571, done_in_order=1
convert sf temp=25.0 vdd=1.08: t_start=2.0512e-07, t_done=2.8481e-07, done_at_start=2.8975e-07, t_pulse_end=2.8256e-07, converted=1, raw_code=1333, t_conv_ns=79.686, done_in_order=1
convert sf temp=25.0 vdd=1.2: t_start=2.0511e-07, t_done=2.7276e-07, done_at_start=2.799e-07, t_pulse_end=2.7084e-07, converted=1, raw_code=1439, t_conv_ns=67.647, done_in_order=1
convert sf temp=25.0 vdd=1.32: t_start=2.051e-07, t_done=2.6442e-07, done_at_start=2.8659e-07, t_pulse_end=2.6272e-07, converted=0, raw_code=1523, t_conv_ns=59.318, done_in_order=1
convert sf temp=50.0 vdd=1.08: t_start=2.0512e-07, t_done=2.8958e-07, done_at_start=7.8291e-07, t_pulse_end=2.8722e-07, converted=1, raw_code=1417, t_conv_ns=84.452, done_in_order=1
convert sf temp=50.0 vdd=1.2: t_start=2.0511e-07, t_done=2.7712e-07, done_at_start=7.3427e-07, t_pulse_end=2.7509e-07, converted=1, raw_code=1520, t_conv_ns=72.01, done_in_order=1
convert sf temp=50.0 vdd=1.32: t_start=2.051e-07, t_done=2.6836e-07, done_at_start=7.2572e-07, t_pulse_end=2.6656e-07, converted=0, raw_code=1601, t_conv_ns=63.261, done_in_order=1
convert sf temp=75.0 vdd=1.08: t_start=2.0512e-07, t_done=2.9445e-07, done_at_start=2.0797e-06, t_pulse_end=2.9198e-07, converted=1, raw_code=1503, t_conv_ns=89.331, done_in_order=1
convert sf temp=75.0 vdd=1.2: t_start=2.0511e-07, t_done=2.8161e-07, done_at_start=1.9254e-06, t_pulse_end=2.7947e-07, converted=1, raw_code=1603, t_conv_ns=76.496, done_in_order=1
convert sf temp=75.0 vdd=1.32: t_start=2.051e-07, t_done=2.7246e-07, done_at_start=1.8686e-06, t_pulse_end=2.7054e-07, converted=0, raw_code=1680, t_conv_ns=67.353, done_in_order=1
convert sf temp=100.0 vdd=1.08: t_start=2.0512e-07, t_done=2.9945e-07, done_at_start=5.2766e-06, t_pulse_end=2.9686e-07, converted=1, raw_code=1589, t_conv_ns=94.327, done_in_order=1
convert sf temp=100.0 vdd=1.2: t_start=2.0511e-07, t_done=2.8623e-07, done_at_start=4.8601e-06, t_pulse_end=2.8398e-07, converted=1, raw_code=1686, t_conv_ns=81.117, done_in_order=1
convert sf temp=100.0 vdd=1.32: t_start=2.051e-07, t_done=2.7665e-07, done_at_start=4.6733e-06, t_pulse_end=2.7463e-07, converted=0, raw_code=1760, t_conv_ns=71.549, done_in_order=1
convert fs temp=0.0 vdd=1.08: t_start=2.0512e-07, t_done=2.8175e-07, done_at_start=2.4759e-08, t_pulse_end=2.7965e-07, converted=1, raw_code=1234, t_conv_ns=76.632, done_in_order=1
convert fs temp=0.0 vdd=1.2: t_start=2.0511e-07, t_done=2.6976e-07, done_at_start=3.2879e-08, t_pulse_end=2.6797e-07, converted=1, raw_code=1331, t_conv_ns=64.651, done_in_order=1
convert fs temp=0.0 vdd=1.32: t_start=2.051e-07, t_done=2.6148e-07, done_at_start=4.5649e-08, t_pulse_end=2.5992e-07, converted=1, raw_code=1413, t_conv_ns=56.376, done_in_order=1
convert fs temp=25.0 vdd=1.08: t_start=2.0512e-07, t_done=2.8664e-07, done_at_start=4.1566e-08, t_pulse_end=2.8442e-07, converted=1, raw_code=1315, t_conv_ns=81.518, done_in_order=1
convert fs temp=25.0 vdd=1.2: t_start=2.0511e-07, t_done=2.7418e-07, done_at_start=5.1201e-08, t_pulse_end=2.723e-07, converted=1, raw_code=1411, t_conv_ns=69.076, done_in_order=1
convert fs temp=25.0 vdd=1.32: t_start=2.051e-07, t_done=2.655e-07, done_at_start=6.7216e-08, t_pulse_end=2.6384e-07, converted=1, raw_code=1492, t_conv_ns=60.403, done_in_order=1
convert fs temp=50.0 vdd=1.08: t_start=2.0512e-07, t_done=2.917e-07, done_at_start=9.1857e-08, t_pulse_end=2.8935e-07, converted=1, raw_code=1399, t_conv_ns=86.576, done_in_order=1
convert fs temp=50.0 vdd=1.2: t_start=2.0511e-07, t_done=2.7878e-07, done_at_start=1.0174e-07, t_pulse_end=2.7678e-07, converted=1, raw_code=1493, t_conv_ns=73.668, done_in_order=1
convert fs temp=50.0 vdd=1.32: t_start=2.051e-07, t_done=2.6964e-07, done_at_start=1.2119e-07, t_pulse_end=2.6788e-07, converted=1, raw_code=1571, t_conv_ns=64.543, done_in_order=1
convert fs temp=75.0 vdd=1.08: t_start=2.0512e-07, t_done=2.9681e-07, done_at_start=2.4498e-07, t_pulse_end=2.9435e-07, converted=1, raw_code=1485, t_conv_ns=91.695, done_in_order=1
convert fs temp=75.0 vdd=1.2: t_start=2.0511e-07, t_done=2.8349e-07, done_at_start=2.503e-07, t_pulse_end=2.8137e-07, converted=1, raw_code=1577, t_conv_ns=78.378, done_in_order=1
convert fs temp=75.0 vdd=1.32: t_start=2.051e-07, t_done=2.7398e-07, done_at_start=2.7218e-07, t_pulse_end=2.7211e-07, converted=1, raw_code=1652, t_conv_ns=68.877, done_in_order=1
convert fs temp=100.0 vdd=1.08: t_start=2.0512e-07, t_done=3.0199e-07, done_at_start=6.9548e-07, t_pulse_end=2.9941e-07, converted=1, raw_code=1573, t_conv_ns=96.872, done_in_order=1
convert fs temp=100.0 vdd=1.2: t_start=2.0511e-07, t_done=2.8827e-07, done_at_start=6.8134e-07, t_pulse_end=2.8604e-07, converted=1, raw_code=1661, t_conv_ns=83.162, done_in_order=1
convert fs temp=100.0 vdd=1.32: t_start=2.051e-07, t_done=2.7843e-07, done_at_start=7.0043e-07, t_pulse_end=2.7644e-07, converted=1, raw_code=1734, t_conv_ns=73.323, done_in_order=1
```

The eight typical runs were run again alone with `signoff sim signoff/thermometer.toml convert --corner typical --samples 0 --at vdd=1.08,1.2,1.32 --at temp=0,25,50`, which also repeats tt at 50 C and 1.32 V, and all nine converted. At 25 C the typical code moves by 182 LSB from 1.08 to 1.32 V. They printed:

```
convert typical temp=0.0 vdd=1.08: t_start=2.0512e-07, t_done=2.8082e-07, done_at_start=4.53e-08, t_pulse_end=2.7871e-07, converted=1, raw_code=1240, t_conv_ns=75.698, done_in_order=1
convert typical temp=0.0 vdd=1.2: t_start=2.0511e-07, t_done=2.6906e-07, done_at_start=5.1274e-08, t_pulse_end=2.6727e-07, converted=1, raw_code=1342, t_conv_ns=63.954, done_in_order=1
convert typical temp=0.0 vdd=1.32: t_start=2.051e-07, t_done=2.6096e-07, done_at_start=6.1532e-08, t_pulse_end=2.5939e-07, converted=1, raw_code=1426, t_conv_ns=55.862, done_in_order=1
convert typical temp=25.0 vdd=1.08: t_start=2.0512e-07, t_done=2.8557e-07, done_at_start=1.0064e-07, t_pulse_end=2.8333e-07, converted=1, raw_code=1322, t_conv_ns=80.447, done_in_order=1
convert typical temp=25.0 vdd=1.2: t_start=2.0511e-07, t_done=2.7345e-07, done_at_start=1.05e-07, t_pulse_end=2.7156e-07, converted=1, raw_code=1423, t_conv_ns=68.346, done_in_order=1
convert typical temp=25.0 vdd=1.32: t_start=2.051e-07, t_done=2.6489e-07, done_at_start=1.1679e-07, t_pulse_end=2.6322e-07, converted=1, raw_code=1504, t_conv_ns=59.791, done_in_order=1
convert typical temp=50.0 vdd=1.08: t_start=2.0512e-07, t_done=2.9052e-07, done_at_start=2.6704e-07, t_pulse_end=2.8818e-07, converted=1, raw_code=1408, t_conv_ns=85.404, done_in_order=1
convert typical temp=50.0 vdd=1.2: t_start=2.0511e-07, t_done=2.7782e-07, done_at_start=2.6245e-07, t_pulse_end=2.7582e-07, converted=1, raw_code=1505, t_conv_ns=72.715, done_in_order=1
convert typical temp=50.0 vdd=1.32: t_start=2.051e-07, t_done=2.6897e-07, done_at_start=2.7313e-07, t_pulse_end=2.672e-07, converted=1, raw_code=1584, t_conv_ns=63.869, done_in_order=1
```

Two of the runs that had read converted = 0 (ss at 25 C and sf at 0 C, both at 1.32 V) were run again with the 0.9 V stop level. Both converted, with the same codes as before:

```
convert slow temp=25.0 vdd=1.32: t_start=2.0511e-07, t_done=2.7114e-07, done_at_start=2.1331e-08, t_pulse_end=2.6926e-07, converted=1, raw_code=1390, t_conv_ns=66.034, done_in_order=1
convert sf temp=0.0 vdd=1.32: t_start=2.051e-07, t_done=2.6067e-07, done_at_start=1.2682e-07, t_pulse_end=2.5907e-07, converted=1, raw_code=1446, t_conv_ns=55.571, done_in_order=1
```

The other eight runs at ss and sf with 1.32 V have not been run again with the new stop level.

### Slope of fine against fast codes

`make slope` runs fast and fine conversions at tt, 1.2 V, at 25 and 100 C, and prints the ratio of the fine code step to the fast one. The first run stopped because its fine conversion at 100 C passed the bench's 90 minutes while it ran at nice 19 beside a whole `.ci/run`. Run again alone, it printed:

```
# fast_25c: raw code 1423
# fast_100c: raw code 1673
# fine_25c: raw code 11308
# fine_100c: raw code 13308
slope_ratio = 8.00000
```

The fine conversions took 525.6 ns at 25 C and 632.9 ns at 100 C. The ratio is the lap ratio of 128 to 16, so neither pulse carries a fraction of a lap that moves with temperature.
