# fundelaythermometer

A time-domain temperature sensor macro for the die of an SG13G2 CMOS image sensor. It gives the readout controller temperature codes in steps of 0.1 C for dark-current and black-level correction, from 0 to 100 C, on a 1.08 to 1.32 V core supply.

A start edge launches a NAND-gated ring of long-channel sg13_lv inverters, and a lap counter ends the pulse after 16 laps (fast mode) or 128 laps (fine mode). The pulse width therefore grows with temperature. A gated ring of short-channel pseudo-differential cells, whose delay hardly moves with temperature, measures the pulse in cell delays with sense-amplifier latches and two coarse counters. The raw code is the ratio of the two delays. A reference pulse of one clk period, cut from the clock, lets the controller tell the process corner. The controller is synthesisable SystemVerilog.

```
            start ──┬──────────────────────────────┐
                    │                              ▼
 mode ─► lap_counter ◄─ sense_ring            pulse_former (XOR) ─► sense pulse ─┐
              └──── stop (16 or 128 laps) ─────────┘                             ├─► pulse_select ─► tdc_enable
 clk ──► ref_gate (one clk period when ref = 1) ─► reference pulse ───────────────┘          │
                                                                                            ▼
              counter A (cell 0) ◄─ tdc_ring, 32 pseudo-differential cells ─► latch_bank, 32 sense-amplifier latches
              counter B (cell 16) ◄─┘                                                       │
 core outputs: count_a[10:0], count_b[10:0], phase[31:0], done ─► sequencer and decoder (SystemVerilog)
```

## Results

Every figure below is from the schematic (leaf cells from xschem, blocks in SPICE with estimated wire loads). Nothing is drawn yet. "CI run" is one whole `.ci/run` on a clean clone with an empty HOME, of commit 5606ed4, before the conversion decks' stop level on the converted flag was raised from 0.6 to 0.9 V (doc/notes/converted_stop_level.md), and "signoff sim" runs are `signoff sim signoff/thermometer.toml BENCH --corner CORNER`.

| figure | value | run |
|---|---|---|
| fast conversion at tt, 1.2 V, 25 C | raw code 1423, 68.3 ns from start to done | convert bench, CI run |
| fast conversion at ss 1.08 V 0 C / ff 1.32 V 100 C / sf / fs | codes 1129 / 1911 / 1439 / 1411, 86.6 / 65.8 / 67.6 / 69.1 ns | convert bench, CI run |
| mismatch, 30 samples at ss, 1.08 V, 0 C | all 30 convert, codes 1122 to 1136 (3.6 LSB sigma), 86.2 to 87.0 ns | convert bench, CI run and `make mc` |
| fast codes at 0 / 25 / 50 / 75 / 100 C, typical | 1342 / 1423 / 1505 / 1589 / 1673, smallest rise 81 LSB, longest conversion 82.1 ns | sweep bench, CI run |
| fast codes at 0 / 25 / 50 / 75 / 100 C, slow corner | 1129 / 1201 / 1273 / 1349 / 1428, smallest rise 72 LSB, longest conversion 108.2 ns | sweep bench, CI run |
| fast codes at 0 / 25 / 50 / 75 / 100 C, fast corner | 1558 / 1646 / 1734 / 1823 / 1911, smallest rise 88 LSB, longest conversion 65.8 ns | sweep bench, CI run |
| reference code (one 100 ns clk period), typical / slow / fast | 2161 / 1361 / 3147 | sweep bench, CI run |
| fast resolution at 25 C, typical | 0.308 C per LSB | resolution bench, CI run |
| lap time of the sensing ring, tt, 1.2 V, 0 / 25 / 100 C | 3.77 / 4.03 / 4.87 ns (+0.274 %/K) | benches/lap.sp at tt |
| TDC period and LSB, tt, 1.2 V, 25 C | 2.773 ns, 43.3 ps | dnl bench, signoff sim at typical |
| worst TDC bin at tt, no mismatch | 0.024 LSB | dnl bench, signoff sim at typical |
| worst TDC bin, 30 mismatch samples, typical / slow / fast / sf / fs | 0.119 / 0.138 / 0.137 / 0.128 / 0.112 LSB | dnl bench, CI run |
| fast conversions at tt, ss, ff, sf, fs, 1.08 to 1.32 V, 0 to 100 C | 67 of 75 finished with a code and done in order, and the 8 that timed out at nice 19 converted when run again. Ten at 1.32 V read as not converted through the deck's old stop level (doc/runs.md). Codes rise with temperature everywhere, longest conversion 108.2 ns | `make corners MODE=fast` |
| fine to fast code-slope ratio, tt, 1.2 V, 25 and 100 C | 8.000 (fine codes 11308 and 13308 in 526 and 633 ns) | `make slope` |
| freeze sweep, 64 steps from four start phases | every code exactly once, one step at a time | `make freeze` at tt, 1.2 V, 25 C |
| core power, fast mode at 50 kS/s, tt, 1.2 V, 25 C | 3.71 uW (56.2 pC a conversion, 293 nA idle). The controller is not added yet | power bench, CI run |
| supply sensitivity at 25 C (stretch row, at most 10 C/V), typical / slow / fast / sf / fs | 213 / 303 / 154 / 219 / 217 C/V, missed | supply bench, CI run |

The rows of the specification and their state are in `build/signoff/thermometer/spec/table.md` after a sign-off run. What is not met or not built yet is listed, with its reason, in `signoff/pending`. The fine-mode and calibrated-error rows wait for the behavioural model. The runs of `make mc`, `make corners` and `make slope` are recorded in doc/runs.md.

## Using it

`signoff` is a tool the project needs: it is the project's sign-off command, installed on the design machines. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine with the IHP SG13G2 PDK in `$PDK_ROOT`, ngspice 45, xschem, Icarus Verilog and signoff:

```
make typical MODE=fast TEMP=25    # one whole-circuit conversion, prints the raw code and conversion time
bash .ci/run                      # installs the packages, builds everything, runs make test
```

`make test` builds the cell netlists and the co-simulated logic, runs the Python and Icarus tests, then `signoff run` on every configuration in `signoff/`.

| target | what it runs |
|---|---|
| `make netlists` | xschem netlists of every leaf cell into `build/cells` |
| `make cosim` | Icarus builds of the conversion wrappers (fast, fine, reference) |
| `make typical MODE=fast TEMP=25` | one conversion at the typical corner (MODE=fine for a fine one) |
| `make corners MODE=fast` | conversions at tt, ss, ff, sf and fs, at 1.08, 1.2 and 1.32 V, at 0 to 100 C |
| `make mc VDD=1.08` | 30 fixed-seed mismatch conversions at the slow corner and 0 C |
| `make freeze` | the 64-step freeze sweep of the TDC ring and latches from four start phases |
| `make slope` | fast and fine conversions at 25 and 100 C, and their code-slope ratio |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | xschem leaf cells (sg13_lv devices only) |
| `blocks/` | hand-written SPICE blocks and the core top |
| `benches/` | ngspice decks, the whole-circuit circuit and measures, the d_cosim wrapper |
| `rtl/` | sequencer and decoder in SystemVerilog |
| `scripts/` | command benches (sweep, resolution, supply, slope), the freeze sweep and the power sum |
| `fundelaythermometer/` | the Python reference of the decoder and the bench arithmetic |
| `tests/` | pytest and Icarus testbenches |
| `doc/` | design review table and design notes |
| `signoff/` | the configuration, the locked limits and the pending list |

## Run time

The whole-circuit decks co-simulate only the sequencer and decoder, through a bench wrapper, and run from power-up to the capture of one conversion. Each ngspice run has one thread, and the solver is KLU.

| run | time |
|---|---|
| one fast conversion at typical | 208 s (the typical convert deck with KLU, one other run beside it) |
| one fast conversion, mean of the 35 convert runs of the CI run | 5.0 minutes (eight runs sharing eight cores) |
| one sweep at the slow corner (six conversions in parallel) | 21.2 CPU minutes (CI run) |
| one dnl run, mean of 150 in the CI run | 65 s |
| the whole `.ci/run`, 8 cores | 3,261 s (54 minutes), with `make corners` and `make slope` running at nice 19 beside it |
