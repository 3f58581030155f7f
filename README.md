# fundelaythermometer

A time-domain temperature sensor macro for the die of an SG13G2 CMOS image sensor. It gives the readout controller temperature codes in steps of 0.1 C for dark-current and black-level correction, from 0 to 100 C, on a 1.08 to 1.32 V core supply.

A start edge launches a NAND-gated ring of long-channel sg13_lv inverters, and a lap counter ends the pulse after 16 laps (fast mode) or 128 laps (fine mode). The pulse width therefore grows with temperature. A gated ring of short-channel pseudo-differential cells, whose delay hardly moves with temperature, measures the pulse in cell delays with sense-amplifier latches and two coarse counters. The raw code is the ratio of the two delays. A reference pulse of one clk period, cut from the clock, lets the controller tell the process corner. The controller is synthesisable SystemVerilog. At reset it stores the fast and fine codes at the die's temperature, taken as 25 C, picks a process class from the reference code, and forms four gains with a sequential divider. Each later code is mapped to temp_out in 0.1 C by the integer expression that the behavioural model evaluates too. A calibration conversion that fails raises error and is made again. The timer's prescaler, the state registers, arm, start, the done synchroniser and valid run on the free clk, the timer's turn counter sits behind a clock gate of its own, and every other register sits behind the kit clock gate sg13g2_lgcp_1, which opens at arm rising and shuts once temp_out is written and the divider has finished.

The datasheet, with the pins, the timing of a conversion, the electrical characteristics and the main curves, is doc/datasheet.md.

```
            start ──┬──────────────────────────────┐
                    │                              ▼
 mode ─► lap_counter ◄─ sense_ring            pulse_former (XOR) ─► sense pulse ─┐
              └──── stop (16 or 128 laps) ─────────┘                             ├─► pulse_select ─► tdc_enable
 clk ──► ref_gate (one clk period when ref = 1) ─► reference pulse ───────────────┘          │
                                                                                            ▼
              counter A (cell 0) ◄─ tdc: 32 slices, each a pseudo-differential cell and its sense-amplifier latch
              counter B (cell 16) ◄─┘                                                       │
 core outputs: count_a[8:0], count_b[8:0], phase[31:0], done ─► controller: sequencer, decoder, calibration, timer
```

## Results

sense_ring and the tdc block (the TDC ring with its latches) are drawn in Magic and every bench simulates them extracted (capacitance only). The other blocks and the leaf cells stay schematic, and every net between them and the drawn blocks carries its length in the floorplan at 0.15 fF/um (doc/notes/floorplan_wires.md). Figures marked "signoff sim" come from `signoff sim signoff/thermometer.toml BENCH --corner CORNER` on that design, unless the row says schematic. The table of the last whole CI run, with its CPU time per bench, is in doc/runs.md.

The whole-circuit decks use the truncation-controlled step. On the drawn blocks before the tdc block, `make convergence` showed that it reads codes 2.1 to 3.0 % low at typical and slow against a 2.5 ps gear step, and not uniformly, and on the tdc block the function runs' reference codes read 6 to 9 % below the model's. Every raw code and conversion time below carries that error. Resolution, the LSB, W and the model's parameters come from block runs within 0.4 % of converged steps.

| figure | value | run |
|---|---|---|
| fast conversion at tt, 1.2 V, 25 C | raw code 1215, 77.2 ns from start to done, code registered 300 ns after start | `make corners MODE=fast`, extracted |
| fast conversions at 5 corners, 1.08 to 1.32 V, 0 to 100 C | 74 of 75 converted with done in order, code rising by 45 LSB at least per 25 C, longest 123.6 ns (ss, 1.08 V, 100 C); the run at sf, 1.08 V, 75 C stopped on a time step too small and converted when run again with the truncation tolerance at 6 | `make corners MODE=fast` (doc/runs.md), extracted |
| fast conversion at ss, 1.08 V, 0 C, 30 mismatch samples | all converted, codes 956 to 969 (sigma 3.59 LSB), 98.5 to 99.4 ns | `make mc VDD=1.08` and convert in the whole CI run of cbdf0e8, extracted |
| crossings (ss at 1.32 V and 0 C, ff at 1.08 V and 100 C, ff at 1.32 V and 0 C) | every convert, reference, dnl, latch and block run passed; largest reference code 2468 | `make crossings` (doc/runs.md), extracted |
| largest fine code (ff, 1.32 V, 100 C) | 13,233, 566 ns from start to done, 206 in each 9-bit counter | convert_fine, `signoff sim`, extracted |
| fast codes at 0 to 100 C, slow corner | all five converted, smallest rise 45 LSB, longest conversion 123.6 ns, reference code 985 | sweep, whole CI run of cbdf0e8, extracted |
| fast resolution at 25 C, typical | 0.3545 C per LSB (W 70.67 and 74.48 ns, LSB 57.40 and 57.84 ps at 15 and 35 C) | resolution, whole CI run of cbdf0e8, extracted |
| TDC period and worst bin at tt, no mismatch | 3.72 ns, 0.029 LSB, freeze word right; worst bin over 150 mismatch runs at five corners 0.176 LSB (slow) | dnl, whole CI run of cbdf0e8, extracted |
| dnl run's step | one lap at 20 ps trap within 0.023 LSB of a 1 ps gear run on every bin at typical, fast and ff with 1.32 V and 0 C | `make dnl_step` (note on the time step of the dnl deck), extracted |
| drawn blocks | sense_ring lap 4.41 ns on its own supply straps (at most 0.89 mV at the far cell); tdc block period 3.76 ns at tt, every rail 5.3 to 6.2 fF with its drop to the latch, latches right at 20 mV at tt, ss and ff; all DRC and LVS clean | `signoff run signoff/BLOCK.toml` and latch_resolve in the whole CI run of cbdf0e8, extracted |
| own rule measures on the GDS | LU.b worst 3.07 / 2.64 um (sense_ring, tdc), no wide-line spacing error | `make rules` on the drawn GDS of f5d091a, layout |
| freeze sweep at typical, fast and ff with 1.32 V and 0 C | every word right, latest crossing after a cell's own enable fall 91 ps | `make freeze` (doc/freeze_sweep.md), extracted |
| model at five corners (fine resolution, fine conversion time, calibrated error at 1.2 V) | 0.041 to 0.053 C per LSB, at most 0.927 us (ss), worst error per corner 0.3 to 1.9 C (sf) | model bench, whole CI run of cbdf0e8, model of the extracted blocks |
| model against the sweep's transistor codes at 0 and 100 C (at most 1.0 C) | 5.294 C at typical, 8.030 C at slow, 2.935 C at fast; unmet, from the function step (doc/notes/model_agreement.md) | sweep, whole CI run of cbdf0e8, extracted |
| calibrated error of the model at 1.08 and 1.32 V | 5.5 to 12.6 C, because the supply moves the relative rise and the class | model of the extracted blocks, `make calibration` (doc/runs.md) |
| fine reading noise (stretch row, at most 0.05 C) | 0.0063 to 0.0108 C rms over the five corners, an estimate from .noise of one stage of each ring, white noise only | model bench, whole CI run of cbdf0e8, model of the extracted blocks |
| logic bench and reset test | no failure and no unknown output bit, kit clock gate included | logic, whole CI run of cbdf0e8 (RTL in Icarus) |
| supply sensitivity at 25 C (stretch row, at most 10 C/V) | +172 to +314 C/V over the five corners, the reading rising with supply, worst at ss; missed and printed | supply, whole CI run of cbdf0e8, extracted |
| power, fast at 50 kS/s, tt, 1.2 V, 25 C (at most 30 uW) | 26.24 uW: core 3.13, clk buffer 0.24, controller 22.88 with its clock gates (173.2 ungated) | power in the whole CI run of 8c79ab4, extracted core and routed controller |
| controller through the kit's stock OpenROAD flow | 0 route violations, worst setup slack 72.25 ns and hold slack 0.115 ns at the slow and fast Liberty corners with a 5 % derate | flow in the whole CI run of 8c79ab4, routed |

The rows of the specification and their state are in `build/signoff/thermometer/spec/table.md` after a sign-off run. What is not met or not built yet is listed, with its reason, in `signoff/pending`. model_agreement is unmet (doc/notes/model_agreement.md). The runs outside CI are recorded in doc/runs.md and doc/freeze_sweep.md.

## Using it

`signoff` is a tool the project needs: it is the project's sign-off command, installed on the design machines. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine with the IHP SG13G2 PDK in `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog, Yosys with read_slang, OpenROAD, OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow) and signoff:

```
make typical MODE=fast TEMP=25    # one whole-circuit conversion, prints the raw code and conversion time
bash .ci/run                      # installs the packages, builds everything, runs make test
```

The behavioural model takes its parameters from short block runs at one corner (four laps of the sensing ring, one fast pulse, two periods of the TDC ring at three temperatures) and prints the calibrated reading from 0 to 100 C:

```
python -m fundelaythermometer.model --mode fine --corner slow --vdd 1.08
```

It prepares the corner's netlists with `signoff sim` (bench model_blocks), so it needs the same tools as the simulations. An unknown corner or mode, a supply outside 1.08 to 1.32 V, or a missing kit or ngspice ends it with one line of error.

`make test` builds the cell netlists and the co-simulated logic, runs the Python and Icarus tests, then `signoff run` on every configuration in `signoff/`. A whole run costs 380 to 410 CPU-minutes in its own runs (doc/runs.md), 54 to 57 minutes on 8 cores. At that rate 4 cores need a little over 100 minutes against CI's limit of 120, so CI needs 4 cores at least, and 2 cores would take over three hours.

| target | what it runs |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/cells` |
| `make cosim` | Icarus builds of the conversion wrappers (fast, fine, reference) |
| `make typical MODE=fast TEMP=25` | one conversion at the typical corner (MODE=fine for a fine one) |
| `make corners MODE=fast` | conversions at tt, ss, ff, sf and fs, at 1.08, 1.2 and 1.32 V, at 0 to 100 C |
| `make mc VDD=1.08` | 30 fixed-seed mismatch conversions at the slow corner and 0 C |
| `make mc_fine`, extracted | three fine conversions with mismatch at ss, 1.08 V, each at 0 and 100 C |
| `make freeze` | the freeze sweep of the tdc block at typical, fast and ff with 1.32 V and 0 C |
| `make dnl_step` | the dnl run's step and lap count against a 1 ps gear run at the same three corners |
| `make slope` | fast and fine conversions at 25 and 100 C, their code-slope ratio, and the model's ratio from its block runs at the same temperatures |
| `make convergence` | fast conversions at typical and slow, 25 and 100 C, at the function step and a 2.5 ps gear step |
| `make crossings` | convert, reference, dnl and latch runs, and each drawn block's own bench, at the crossings of the ranges beyond the locked corners |
| `make model MODE=fine CORNER=slow MODEL_VDD=1.08` | the model's block runs at one corner and its calibrated error from 0 to 100 C |
| `make calibration` | the model at five corners and three supplies, and the calibration constants fitted at tt, ss and ff, 1.2 V |
| `make layout` | the two drawn blocks into `build/layout` (Magic), and `make extract` their extracted netlists |
| `make rules` on the drawn GDS | the project's own LU.b and wide-line spacing measures on every drawn GDS |
| `make flow` | the controller through the kit's stock OpenROAD flow into `build/flow`, its slack at the slow and fast corners, and its power on the 50 kS/s workload; the flow's own `make lvs` fails as installed, so it is not called |
| `make dnl_record` | 30 fixed-seed mismatch dnl runs at typical, whose bin widths the DNL plot reads |
| `make plots` | the datasheet's curves in `doc/plots` from the corner record and `make dnl_record`, and the model's calibrated error |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells (sg13_lv devices only) |
| `blocks/` | hand-written SPICE blocks and the core top |
| `layout/` | the Magic Tcl drawing of sense_ring and the tdc block, and the make rules for layout and rule measures |
| `benches/` | ngspice decks, the whole-circuit circuit and measures, the d_cosim wrapper |
| `rtl/` | the controller in SystemVerilog: sequencer, decoder, calibration, timer, and the generated calibration constants |
| `flow/` | the controller's configuration, constraints and 50 kS/s workload bench for the kit's stock OpenROAD flow |
| `scripts/` | command benches (sweep, resolution, supply, slope, model, logic, flow), the generator of the calibration constants, the freeze sweep, the power sum and the datasheet's plots |
| `fundelaythermometer/` | the behavioural model, the ring jitter, the Python reference of the decoder and the calibration arithmetic, the bench arithmetic, and the controller's flow and gate-level power |
| `tests/` | pytest and Icarus testbenches |
| `doc/` | datasheet and its plots, design review table and design notes |
| `signoff/` | the configuration, the locked limits and the pending list |

## Run time

The whole-circuit decks co-simulate only the sequencer and decoder, through a bench wrapper, and run from the release of the controller's reset to the capture of one conversion. Each ngspice run has one thread, and the solver is KLU. `.ci/run` prints the CPU-minutes of every bench while the tests run, and doc/runs.md keeps that table from the last whole CI run.

| run | CPU time |
|---|---|
| whole `.ci/run` on 8 cores | 3,213 s wall, 380.5 CPU-minutes (final whole CI run of f792e6f); 3,417 s and 406.2 CPU-minutes for the same runs in the whole CI run of 8c79ab4 (doc/runs.md) |
| the controller's stock flow | about 12 CPU-minutes and 4 minutes of wall time on 8 threads, once in the flow bench and once in the power bench (whole CI run of 8c79ab4) |
| one sweep at typical (five conversions and a reference one in parallel) | 24.3 CPU-minutes for its 12 ngspice runs (whole CI run of cbdf0e8) |
| one dnl run at typical / fast / ff with 1.32 V and 0 C, one lap at 20 ps trap | 27 / 23 / 27 s (`make dnl_step`, other runs beside it), extracted |
| model bench, ten runs over five corners | 34.2 CPU-minutes (whole CI run of cbdf0e8) |
