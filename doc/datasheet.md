# fundelaythermometer datasheet

fundelaythermometer is a time-domain temperature sensor macro for the core supply of an SG13G2 CMOS image sensor die. It reads the die temperature from 0 to 100 C as a 13-bit two's-complement code in steps of 0.1 C, at 50 kS/s in fast mode or 10 kS/s in fine mode, from a 10 MHz clk and a 1.08 to 1.32 V supply. It calibrates itself at reset, with the die taken to be at 25 C, and needs no trim.

The macro has two parts. The core is analog: a sensing ring of long-channel inverters whose lap time grows with temperature, a lap counter that ends a pulse after 16 laps (fast) or 128 laps (fine), and a gated-ring TDC of 32 pseudo-differential cells with sense-amplifier latches and two 9-bit coarse counters, which measures the pulse in cell delays. A reference pulse of one clk period, cut from the clock, measures the TDC alone and tells the process corner. The controller is synthesised logic: it runs the conversions, decodes the TDC word into a raw code, and maps it to temperature with the gains that it forms at calibration.

```
           ┌──────────────────────────── core (analog) ─────────────────────────────┐
 arm   ───►│  sense_ring ─► lap_counter ─► pulse_former ──┐                         │
 start ───►│                 (16 or 128 laps)             ├─► pulse_select ─► tdc   │
 mode  ───►│  ref_gate (one clk period) ──────────────────┘   32 slices, latches,   │
 ref   ───►│                                                  counters A and B      │
           └──────────────────────── done, phase[31:0], count_a[8:0], count_b[8:0] ─┘
                ▲                                                  │
                │ arm, start, mode, ref                            ▼
 clk, rst_n ─►  controller: timer, sequencer, decoder, calibration ─► temp_out[12:0], valid,
 enable, mode ─►                                                      locked, error, raw_code[16:0]
```

## Pins

| pin | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 10 MHz clock of the controller and source of the reference pulse |
| rst_n | in | 1 | asynchronous reset, active low; calibration starts when it rises |
| enable | in | 1 | converts continuously while high, once locked |
| mode | in | 1 | 0 fast, 1 fine; taken at the next conversion |
| temp_out | out | 13 | temperature in 0.1 C, two's complement, clamped to -4096 and 4095 |
| valid | out | 1 | one clk cycle with each new temp_out |
| locked | out | 1 | high once calibration has finished |
| error | out | 1 | the last conversion timed out or gave a word that does not decode; sticky until the next good conversion |
| raw_code | out | 17 | the decoded code of the last conversion, 64 per coarse count plus the TDC position |
| vdd, vss | supply | | 1.08 to 1.32 V core supply |

The core's own ports (arm, start, mode, ref, done, phase, count_a, count_b) run between the two parts inside the macro. Every output of the controller is registered on clk.

## Operation

After rst_n rises the controller calibrates while ignoring enable. It makes one fast conversion and stores its code as code25 of fast mode, makes one reference conversion and picks a process class (SS, TT or FF) from its code, makes one fine conversion and stores code25 of fine mode, then forms the four gains (two modes, below and above code25) with a sequential divider. locked rises when the last gain is written, about 110 clk cycles after reset at tt (11.0 us in the workload run of the flow bench). A calibration conversion that fails is repeated. Each later reading is

    temp_out = 250 + ((raw_code - code25) × gain + 2^15) >>> 16

in 0.1 C, with the gain of the code's mode and side of code25. The behavioural model evaluates the same integer expression.

While locked and enable are high, a conversion starts every 200 clk cycles in fast mode (50 kS/s) or every 1000 in fine mode (10 kS/s). A conversion runs as follows, counted in clk cycles from the edge that raises start:

| event | clk edge after start | at tt, fast mode |
|---|---|---|
| arm rises, mode and ref registered | -1 | |
| start rises, the ring starts | 0 | |
| done rises | t_done after start, not on an edge | 77.2 ns |
| done seen through the two-flop synchroniser, raw_code registered | ceil(t_done / T) + 2 | 3 (300 ns) |
| temp_out written, valid high for one cycle, arm falls | one edge after raw_code | 4 (400 ns) |
| start falls | one edge after arm | 5 |

T is the clk period. The latency from start to a registered raw code is therefore t_done plus two to three clk cycles: 300 ns at tt and 400 ns at ss, 1.08 V, 100 C in fast mode. If done has not arrived 16 cycles after start (fast) or 64 cycles (fine), the controller clears the core and raises error.

The timer, the state registers, arm, start, the done synchroniser and valid run on the free clk. The timer's turn counter sits behind a clock gate of its own that opens once every eight cycles, and every other register sits behind the main kit clock gate (sg13g2_lgcp_1), which opens at arm rising and shuts once temp_out is written.

## Electrical characteristics

At 1.08 to 1.32 V and 0 to 100 C over the five process corners (tt, ss, ff, sf, fs), unless a condition is given. The source column says whether a figure comes from the transistors with the drawn blocks extracted, from the behavioural model (whose parameters come from block runs of the extracted blocks at the same corner), or from the controller's routed netlist. Runs are named in the last column; doc/runs.md holds the records of the make targets.

| parameter | condition | min | typ | max | unit | source, run |
|---|---|---|---|---|---|---|
| temperature range | | 0 | | 100 | C | specification |
| supply | | 1.08 | 1.2 | 1.32 | V | specification |
| clk frequency | | | 10 | | MHz | specification |
| sample rate, fast / fine | | | 50 / 10 | | kS/s | timer |
| fast conversion time, start to done | | 56.6 | 77.2 | 123.6 | ns | extracted, `make corners MODE=fast` |
| fine conversion time, start to done | 0 to 100 C | 555.5 (ff) | 697.7 (tt) | 926.5 (ss) | ns | model, model bench (whole CI run of 8c79ab4) |
| latency, start to registered raw_code | fast mode | 3 | 3 | 4 | clk cycles | extracted, `make corners MODE=fast` with the co-simulated controller |
| fast resolution | 25 C, tt, 1.2 V | | 0.3545 | 0.5 | C/LSB | extracted, resolution (whole CI run of 8c79ab4) |
| fine resolution | 0 to 100 C | 0.041 | 0.046 | 0.053 | C/LSB | model, model bench (whole CI run of 8c79ab4) |
| calibrated error, fast and fine | 1.2 V, 0 to 100 C | | 0.3 (tt) | 1.9 (sf) | C | model, model bench (whole CI run of 8c79ab4) |
| calibrated error | 1.08 and 1.32 V | | | 12.6 | C | model, `make calibration` |
| fine reading noise | | 0.0063 | 0.0079 (tt) | 0.0108 | C rms | model, .noise of the rings (whole CI run of 8c79ab4) |
| supply sensitivity at 25 C | | +172 | +221 (tt) | +314 | C/V | extracted, supply (whole CI run of 8c79ab4) |
| TDC LSB | tt, 1.2 V, 25 C | | 58.1 | | ps | extracted, dnl without mismatch (whole CI run of 8c79ab4) |
| TDC DNL, 30 mismatch samples | five corners | | | 0.176 | LSB | extracted, dnl (whole CI run of 8c79ab4) |
| raw code spread, 30 mismatch samples | ss, 1.08 V, 0 C | 956 | 962 | 969 | LSB | extracted, `make mc VDD=1.08` |
| average power, core and controller | fast, 50 kS/s, tt, 1.2 V, 25 C | | 26.24 | 30 | uW | extracted core and routed controller, power (whole CI run of 8c79ab4) |
| core power | same | | 3.13 | | uW | extracted, power (whole CI run of 8c79ab4) |
| clk input power | same | | 0.24 | | uW | extracted, power (whole CI run of 8c79ab4) |
| controller power, clock-gated | same | | 22.88 | | uW | routed, power (whole CI run of 8c79ab4) |
| controller power, same registers ungated | same | | 173.2 | | uW | routed, power (whole CI run of 8c79ab4) |

The calibrated error is specified at 1.2 V. The supply moves the relative rise of the code with temperature (24.8 % from 0 to 100 C at 1.08 V against 23.2 % at 1.2 V, tt), so slopes fitted at 1.2 V read up to 12.6 C wrong at the ends of the supply range. The supply sensitivity misses the stretch goal of 10 C/V for the same reason. The model's reading differs from the transistors' by up to 8.0 C at 0 and 100 C (doc/notes/model_agreement.md), so the model's error figures carry that uncertainty.

## Controller power

Most of the controller's power is drawn by its clock, in the clock pins of the 15 free-running register bits and in the clock network. Its registers and gates were placed and routed by the kit's stock OpenROAD flow, and the routed netlist ran the 50 kS/s fast-mode workload in Icarus (calibration, then four conversion periods of codes around 1215). OpenROAD's report_power read that activity with the routed parasitics at the typical Liberty (1.2 V, 25 C). The ungated figure comes from the same run, with every pin of the two gated clock trees given the free clk's activity.

| figure | clock-gated | ungated | unit |
|---|---|---|---|
| controller total | 22.88 | 173.2 | uW |

Of the gated figure, 6.51 uW is drawn in the clock network (the two gates, the tree buffers and the clock wires) and most of the rest in the clock pins of the free-running registers.

The flow's slack at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate, and its route violations, are in the table below.

| figure | value | run |
|---|---|---|
| route violations | 0 | flow (whole CI run of 8c79ab4) |
| worst setup slack, slow / fast | 72.25 / 76.53 ns | flow (whole CI run of 8c79ab4) |
| worst hold slack, slow / fast | 0.352 / 0.115 ns | flow (whole CI run of 8c79ab4) |
| controller cells and die | 3,969 cells after synthesis, 222 registers, 330.0 x 330.0 um at 55 % utilisation | flow (synthesis statistics and final DEF) |

## Curves

The curves come from `make plots`, which reads the runs named under each one, and the layout picture from `make layout`.

![Fast raw code against temperature at the five corners](plots/code_vs_temperature.png)

Fast raw code against temperature at the five process corners and three supplies (extracted, `make corners MODE=fast`).

![Calibrated error against temperature](plots/calibrated_error.png)

Error after the 25 C self-calibration at 1.2 V, five corners, both modes (model).

![Calibrated error at the ends of the supply range](plots/supply_error.png)

The same error at 1.08 and 1.32 V (model).

![TDC DNL](plots/tdc_dnl.png)

DNL of the 64 TDC codes at typical over 30 mismatch samples and the run without mismatch (extracted, `make dnl_record`).

## Layout

![Layout of the drawn core blocks](core_layout.png)

sense_ring and the tdc block are drawn in Magic from the kit's layers, and both are DRC and LVS clean in their own sign-off configurations. The other core blocks are schematic, and every net between them and the drawn blocks carries its floorplan length at 0.15 fF/um.

![Layout of the routed controller](controller_layout.png)

The controller is placed and routed by the kit's stock flow, 330 um square (flow bench in the whole CI run of 8c79ab4, picture from `make doc/controller_layout.png`). The flow's detailed route left no violation. Its own make lvs fails as installed, so it is not run, and no separate DRC or LVS of the controller's GDS has been run.
