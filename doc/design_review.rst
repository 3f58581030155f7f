Design review
=============

Findings R1 to R8 are the faults listed in the Design review of the architecture, S1 and S2 come from a second reading of the plan, F1 to F8 and N1 to N6 from the readings of the first cut and of the changed plan, and D1 to E3 from the readings of the drawn core and the plan after it. Each is stated here in the project's own words with its failing case, its fix in the built design, and the test or run that covers it. Where the test is not in yet, the pending row that says so is named.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A TDC ring closed through the middle node of cell 31 is 31 cells plus one tristate long. Codes 31 and 63 come out about half an LSB wide, and the mean LSB is 1.4 % short of a cell delay.
     - serious
     - 32 pseudo-differential cells with the rails crossed after cell 31, and the same tap load on every rail. The LSB is the period over 64.
     - dnl bench at every corner (0.024 LSB at typical without mismatch), and ``make freeze`` (every code exactly once from four start phases, run at tt, 1.2 V, 25 C).
   * - R2
     - A lap counter clocked from an arbitrary tap sees its first edge a fraction of a lap after launch, so the fine to fast slope ratio is not 8 and fine readings stretch by up to 5 %.
     - serious
     - The lap counter is clocked by the closing node of the sensing ring, and stop is retimed by one flip-flop in both modes.
     - ``make slope`` at tt, 1.2 V gave fast codes 1423 and 1673 and fine codes 11308 and 13308 at 25 and 100 C, a slope ratio of 8.000. The model's fine to fast ratio is held to 8 within 0.3 % at every corner by tests/test_model.py on the recorded block runs, and the planted fault lap_counter_one_lap_early (stop one close edge early) is caught by ``python -m fundelaythermometer.model --slope-ratio`` at typical.
   * - R3
     - Co-simulating the whole controller puts the reset calibration in front of every transistor conversion, 30 to 50 minutes a run.
     - serious
     - Whole-circuit decks co-simulate only the sequencer and decoder through a bench wrapper, from one cycle before start to capture. The sweep runs its decks in parallel, and power comes from one conversion's charge plus the idle current.
     - CPU time of one convert deck and one sweep at the slow corner, and the CI wall time, in the README.
   * - R4
     - About 90 to 140 flip-flops clocked at 10 MHz cost 27 to 50 uW, above the power limit, while the transistor row reads a few uW.
     - serious
     - Clock gating of every register but the timer, the state and the synchroniser, and the timer's turn counter behind a gate of its own (see P1). The power figure adds the routed controller's power to the core's (see S2).
     - The flow and power benches print the routed controller's power on the 50 kS/s workload, clock-gated and with the same registers ungated, from one gate-level run (22.88 uW gated and 173.2 uW ungated in the whole CI run of 8c79ab4), and the datasheet gives both. The logic bench checks that the main gate is shut while idle, and tests/test_synthesis.py which registers sit behind which gate.
   * - R5
     - A done that is only the delayed strobe is high before start, so conversions are captured early. A one-shot done is too short for the synchroniser.
     - serious
     - A flag set by tdc_enable and cleared by arm low. The strobe is the flag and not tdc_enable, delayed, and done is a level held until arm falls.
     - The convert deck counts a conversion only when done is low as start rises and rises after tdc_enable falls, at every corner. Fine and reference conversions share its measures (``convert_fine`` and ``convert_ref`` benches), and every fine corner run, the fine mismatch runs and the reference runs at ss, 1.08 V, 100 C and at the crossings passed them (doc/runs.md).
   * - R6
     - Chord slopes with one breakpoint at 25 C leave 2 to 3.6 C at mid-segment, because the tempco of the code falls from 25 to 100 C.
     - serious
     - Minimax slopes through the 25 C point and rounding before the shift.
     - scripts/calibration_constants.py fits the slopes on the model at tt, ss and ff and prints the error at all five corners. tests/test_model.py holds sf and fs at 1.2 V within 3.5 C in both modes, and the model bench prints error_abs_max_c at every corner.
   * - R7
     - A 2 ps skew budget does not hold under mismatch, and the cells freeze on tdc_enable, so its skew sets the bins while the first DNL bench timed the strobe.
     - moderate
     - tdc_enable skew is budgeted at 3 sigma within 0.1 LSB at the fast corner, and the DNL bench times each crossing against the fall of that cell's own tdc_enable, on which the cell freezes (D3).
     - dnl bench, 30 samples at every corner. Its bin arithmetic is run on ideal rails with known bins and late enable edges in tests/test_dnl_arithmetic.py.
   * - R8
     - Counter B on cell 16 rises only a quarter period after counter A, which leaves the decoder one code of margin.
     - moderate
     - Superseded by S1. The counters are on cell 0 and cell 16, and the decoder always reads the counter whose rail is at least eight cells from both of its edges.
     - tests/test_decode.py, tests/logic/tb_decoder.sv, and ``make freeze``.
   * - S1
     - With counter B on the other rail of cell 0, a freeze near p = 0 leaves that rail mid-swing while the decoder reads B. If the keeper pulls the rail back, B sees a new rising edge and the code is 64 LSB high with a legal phase.
     - serious
     - Counter B is clocked from cell 16. For each p the decoder takes the counter whose clock rail is at least eight cells from both its rising and its falling edge.
     - tests/test_decode.py, tests/logic/tb_decoder.sv, and ``make freeze``.
   * - S2
     - The power row measured the transistor core alone. An open clock gate in the controller adds about 22 uW that no row sees.
     - serious
     - The power bench adds the routed controller's power on the 50 kS/s workload to the core's, and fails when either part is missing.
     - The power bench runs the kit's stock flow on the controller itself, runs the routed netlist on the workload in Icarus, and adds report_power's figure to the core's. It fails when the deck's figures, the flow, the workload run or a section of the power report is missing (tests/test_bench.py). In the whole CI run of 8c79ab4 the row read 26.24 uW: core 3.13, clk buffer 0.24 and controller 22.88.
   * - F1
     - The CI run cost about 430 CPU-minutes, 54 minutes on 8 cores and about 215 on 2, before the extracted blocks, the model, the flow and the faults were in.
     - serious
     - Each conversion run starts arm on the first clk edge, stops at the capture and bounds the idle step at 5 ns. The toggle flip-flop of the counter stages has 22 devices in place of 28, and the coarse counters are 9 bits wide (D11). The dnl run times two laps at the step that its convergence run allows, and resolution comes from block runs.
     - The CPU-minutes of every bench from the last whole CI run, in doc/runs.md, against the budget of 240.
   * - F2
     - The truncation-controlled step of the whole-circuit runs stretches the TDC LSB by about 7 % and the lap by about 1.6 %, so raw codes are about 5 % low, and a resolution from two whole conversions is pessimistic by as much.
     - serious
     - Function runs keep the cheap step and state its measured scale error. Figure runs use a step within 0.5 % (W at 10 ps, the LSB at 5 ps). The calibration works on code / code25, where a uniform scale cancels.
     - ``make convergence`` at typical and slow, 25 and 100 C, against a 2.5 ps gear step (doc/runs.md). The resolution bench takes W and the LSB from figure runs 10 C either side of the corner's temperature (D10).
   * - F3
     - Start to a registered raw code was t_done plus the synchroniser, a decode state and the captured flag, about 510 ns at the slow corner and 100 C.
     - moderate
     - The raw code is registered on the first edge that sees the synchronised done, with the decoder on the static core outputs, and arm falls on the next edge. The latency is t_done plus at most three clk cycles.
     - tests/logic/tb_sequencer.sv checks the capture edge and the edges of arm and start for done on either side of a clk edge, and the d_cosim check places the capture at 510 ns. The convert deck prints start to capture: 300 ns where start to done is under one clk period, 400 ns at the slow corner, where it is just over one (100.7 ns).
   * - F4
     - The fine deck's window of 1.5 us ended before a slow fine conversion was captured, and fine and reference conversions had never run at a corner.
     - serious
     - Every conversion deck runs to 3 us and stops at the capture, with the same done-order measures.
     - A fine conversion (schematic) and a reference conversion (drawn blocks extracted) at ss, 1.08 V, 100 C both converted and were captured 1100 and 500 ns after start. All 75 runs of ``make corners MODE=fine`` were made: every fine conversion converted with done in order, codes 6094 to 10493, the longest 972 ns from start to done and registered 1200 ns after start (doc/runs.md).
   * - F5
     - The dnl bench never ended the pulse or strobed the latches, so a failed freeze still passed tdc_dnl.
     - serious
     - After the bins the dnl run ends the pulse at a seeded instant, strobes the latches through strobe_done and compares the latched word with the one the crossing times predict, outside a band around each cell's own freeze instant.
     - dnl bench at every corner and sample, the project row freeze_word at typical, and the planted fault that swaps the inputs of latch 9.
   * - F6
     - A coarse counter that slips by one count gives a legal phase and a code 64 LSB off, and passes.
     - moderate
     - The decoder checks the two corrected counts against each other (made exact by N4).
     - tests/test_decode.py and tests/logic/tb_decoder.sv slip each counter by one both ways at all 64 positions.
   * - F7
     - The rails of each TDC cell are held complementary only by a weak keeper, and no fine or reference conversion had run with mismatch.
     - moderate
     - None in the circuit, because no run showed a fault.
     - ``make mc_fine``: three mismatch samples of a fine conversion at ss, 1.08 V, at 0 and at 100 C all converted, codes 6106 to 6123 and 7719 to 7742 (doc/runs.md).
   * - F8
     - Ten corner runs at 1.32 V read as not converted through the old stop level, and eight were never run again.
     - moderate
     - None in the circuit.
     - ``make corners MODE=fast`` ran whole on the drawn design: all 75 runs converted with done in order, the code rising by 45 LSB at least per 25 C (doc/runs.md). The fs runs first showed conversion times near 220 ns, because the deck found the start edge at the uic start (doc/notes/start_uic_glitch.md).
   * - N1
     - A clock gate open only from arm to capture closes before the divider has formed the gains, so locked rises early and valid stays high.
     - serious
     - The gate stays open until temp_out is written and while the divider runs, valid is ungated, and locked rises when the last gain is written.
     - The logic bench (scripts/logic_bench.py, kit gate cell sg13g2_lgcp_1 simulated from the kit's Verilog) checks every gain before locked rises, valid for exactly one cycle, a gated clock on every edge of the divider and none while idle. tests/test_synthesis.py fails on any register outside the gate but the timer, the states, arm, start, the synchroniser and valid.
   * - N2
     - The CPU budget was set in lone-run minutes, and a fault aimed at tdc_dnl reruns 150 runs.
     - serious
     - The budget is measured in the CI run, and every fault is aimed at a row or test that runs once.
     - doc/runs.md from the last whole CI run, with the faults in.
   * - N3
     - A fixed pulse end freezes every run of a corner at about one phase, and a cell whose crossing falls inside its own enable's fall latches either way.
     - serious
     - The pulse end is drawn from the run's seed, and a band around each cell's freeze instant, measured by ``make freeze``, is left out of the comparison. The edge cell must be at full swing at the strobe.
     - The planted fault on latch 9, away from the nominal end, fails freeze_word. ``make freeze`` at all five corners (doc/freeze_sweep.md).
   * - N4
     - Comparing the raw counts misses a slip, because A minus B is 1 for p from 1 to 16 and 0 elsewhere.
     - moderate
     - The decoder compares A minus [p >= 1] with B minus [p >= 17] wherever both counters lie at least two codes from their own edges. At p from 0 to 2 and from 16 to 18 only one counter can be trusted, so a slip of the counter in use there reads 64 codes off.
     - tests/test_decode.py and tests/logic/tb_decoder.sv, with each counter slipped by one both ways at all 64 positions.
   * - N5
     - Unsigned operands and a logical shift wrap temp_out below code25.
     - moderate
     - Signed operands and an arithmetic shift, and the model evaluates the same integer expression.
     - The logic bench converts codes on both sides of code25 in both modes against fundelaythermometer/calibration.py. The planted fault logical_reading_shift fails logic_bench.
   * - N6
     - Supply does not only scale the code, so readings at 1.08 and 1.32 V move by several degrees at 100 C.
     - moderate
     - The calibrated-error row holds at 1.2 V as specified, and the generator prints the error at 1.08 and 1.32 V for the datasheet.
     - scripts/calibration_constants.py prints the model's error at every corner at 1.08, 1.2 and 1.32 V (doc/runs.md). The datasheet is pending (``datasheet``).
   * - D1
     - The wiring between the drawn blocks was modelled nowhere. The rails ran about 43 to 54 um from each TDC cell to its latch, clka and clkb had no load, and the enable leaves 2 fF on branches that span 124 um. 5 fF more on every rail moved the TDC period from 4.44 to 5.30 ns, which would have put the fast resolution near 0.52 to 0.58 C against 0.5.
     - serious
     - The TDC ring and its latches are one drawn block of slices, tdc, so every rail's path to its latch is extracted. Every net between a drawn block and a schematic block carries its floorplan length at 0.15 fF/um, in the subcircuits tdc_wires and sense_wires that the core and the block decks share (note on the wires between the drawn and the schematic blocks).
     - The resolution bench (0.3545 C per LSB) and tdc_dnl (worst bin 0.176 LSB over 150 mismatch runs) on the new block with those loads, in the whole CI run of cbdf0e8 (doc/runs.md).
   * - D2
     - The TDC cell's PMOS devices shared no diffusion, so the slice was 15.51 um wide and each rail carried about 13 fF of its own wiring against 8.6 fF of gates. The drawn LSB was 74 ps against 43 ps on the schematic.
     - serious
     - The TDC slice is drawn from Magic's layers at the latch pitch, 13.42 x 9.20 um, with the header and both input PMOS on one strip and the footer and both input NMOS on another. Each rail carries 5.3 to 6.2 fF with its drop to the latch. The strips were then narrowed to put the period at 3.76 ns at tt (LSB 59 ps), inside the budget of 62 ps and not beyond it, since a faster ring costs time points in every conversion.
     - Row ring_period of signoff/tdc.toml (at most 3.97 ns), the rail loads by cell in the note on shared diffusion in the TDC slice, and the resolution bench.
   * - D3
     - The dnl run timed each crossing against the rise of that cell's enable, but the cells freeze on its fall. With cell 7's enable falling 15 ps late and rising on time, it printed a worst bin of 0.0 where the true bins are 25 and 55 ps at a 40 ps LSB.
     - serious
     - Each crossing is timed against the fall of its own cell's enable, and the freeze check uses the same falls.
     - tests/test_dnl_arithmetic.py gives 0.375 LSB on that case and 0.0 with the rise alone late, and tdc_dnl at every corner and sample.
   * - D4
     - The wide-line spacing measure judged each edge pair's run alone, so a neighbour that jogs (0.21 then 0.19 um from a 0.5 um Metal1 line, 0.9 um each; 0.23 then 0.22 um on Metal3, 0.6 um each) passed although its run beside the wide line is over 1 um.
     - serious
     - The stretches of wide-line edge that face a neighbour closer than the rule are joined along the edge before the run is measured.
     - Both jogged cases and a control case that steps out to the rule, in tests/test_layout_rules.py.
   * - D5
     - On a fresh clone ``make typical MODE=fast TEMP=25`` stopped at once, because the simulation targets did not build the layout whose extraction they simulate.
     - serious
     - Every simulating target depends on the cell netlists, the co-simulated logic and the layout.
     - tests/test_make_prerequisites.py runs ``make -n`` of each simulating target in a fresh clone of HEAD. The run of ``make typical`` on a fresh clone with an empty HOME is in doc/runs.md.
   * - D6
     - The supply bench took the TDC LSB from the dnl deck, whose 20 ps trapezoidal step reads it 0.2 to 1.2 % long, stepped to 1.02 V at the slow corner and 1.38 V at the fast one, and printed the magnitude.
     - moderate
     - The lap and the LSB come from figure runs (the model's lap run and the resolution bench's TDC run) at two supplies inside 1.08 to 1.32 V and at the temperature +- 5 C, and the figure keeps its sign.
     - The supply bench at five corners (+172 to +314 C/V in the whole CI run of cbdf0e8), and tests/test_bench.py for the points and the sign.
   * - D7
     - The dummy slices stood across a 3.3 um turn lane, so no end cell had an abutting neighbour, and the latch bank had no dummies. The end cells also carried the turn loads (13.4 to 16.3 fF against 12.1 and 13.8).
     - moderate
     - Dummy slices, each a dummy TDC cell with a dummy latch, abut both ends of both rows, and the turn and closing links rise inside the end slices. p15, n15 and n31 lie within 0.18 fF of an ordinary rail of their kind and p31 0.64 fF above (the aim was 0.5 fF, three drawings tried).
     - The rail loads by cell in the note on shared diffusion in the TDC slice, and tdc_dnl.
   * - D8
     - The supplies of sense_ring were single 0.2 um Metal3 tracks, about 93 ohm from end to end, while the TDC draws 0.55 mA on average. Each ohm that the ring shares with the TDC costs 0.09 to 0.19 C, and capacitance-only extraction shows none of it.
     - moderate
     - vdd and vss of sense_ring are each a strap of its own, 7 um of Metal2 and Metal3 from edge to edge of the block (1.34 ohm at typical sheet resistance and 25 C), sized for under 1 mV at the far cell at the ring's peak current.
     - The rows vdd_peak and vss_peak of signoff/sense_ring.toml (at most 250 uA, 222 and 227 uA at ff, 1.32 V, 100 C, extracted) and the note Supply strap of the sensing ring, which gives 0.89 mV at most with the high sheet resistance at 100 C.
   * - D9
     - Decoder tests that build their phase words with the module's own core_state pass a bit order or an edge constant changed on both sides.
     - low
     - Literal phase words with codes worked out by hand.
     - tests/test_decode.py, 18 literal words in both counters' windows and at their edges, on the Python and RTL decoders.
   * - D10
     - The resolution bench ran at 15 and 35 C whatever the corner's temperature, the width run left out the core's loads on launch, stop and sensepulse and the reference gate's input on launch, and the charge into the core's clk pin was counted nowhere.
     - low
     - Figure points 10 C either side of the corner's temperature, the core's loads in the lap and width runs through the shared wire subcircuits, and the clk buffer on its own source in the power deck, its charge printed beside the core's.
     - The resolution and power benches, and tests/test_bench.py.
   * - D11
     - A whole conversion costs one time point per TDC transition, so the CPU of the whole run cannot reach the budget with every row in, and a faster TDC costs more.
     - moderate
     - cpu_budget stays pending with its analysis, no bench adds a whole conversion beyond its rows, the TDC is sized for its LSB budget and not beyond, the dnl run times one lap and the first nine cells of the next, and both coarse counters are 9 bits wide (twice the largest converged count of about 233 at a 55 ps LSB).
     - ``make dnl_step`` (the one-lap run against a 1 ps gear run at typical, fast and ff with 1.32 V and 0 C), tests/test_decode.py and the logic bench at 9 bits, and the CPU table of the whole CI run of cbdf0e8 in doc/runs.md (330.4 CPU-minutes, dnl 68.8 against 87.3 on two laps).
   * - E1
     - The model's block runs at figure steps were left out of the run cost, and five corners of lap, W and LSB runs could cost 32 to 63 CPU-minutes.
     - serious
     - Short block runs (four laps, two TDC periods) at steps chosen from recorded convergence runs, and no .noise in the sweep.
     - The CPU table of the whole CI run of cbdf0e8 in doc/runs.md: the sweep's model block runs cost 8.7 CPU-minutes at three corners, and the model bench 34.2 in ten runs, because the calibrated-error row adds a 1.2 V run at every corner.
   * - E3
     - model_agreement had no budget, and the step's non-uniformity was not resolved below 0.4 C with no 0 C point.
     - serious
     - The model's code is unquantised, the model's class serves both sides, and ``make convergence`` runs 0, 25 and 100 C.
     - The sweep at typical, slow and fast (5.294, 8.030 and 2.935 C in the whole CI run of cbdf0e8 on the tdc block, unmet and pending), and the convergence record in doc/runs.md, which on the earlier drawn blocks put the function step's own error at up to 3.31 C and the model within 0.21 C of the converged whole core (doc/notes/model_agreement.md).
   * - P1
     - The stock clock tree of the routed controller, sg13g2_buf_16 throughout with delay buffers that balance the free-running registers against the gated ones, drew 29 uW at 10 MHz, and the controller 49.2 uW with its registers gated. The synthesised netlist, which has no tree, read 22.2 uW, so a power row on it would have passed a macro that draws about 53 uW.
     - serious
     - The power row takes the routed controller. The clock trees are built of sg13g2_buf_2 and sg13g2_buf_4 with no insertion-delay balancing, and the timer counts turns of an 8-cycle prescaler behind a clock gate of its own, which leaves 15 free-running register bits of 227.
     - The power and flow benches (whole CI run of 8c79ab4: 22.88 uW, 6.51 uW of it in the clock network) and the note on the clock power of the routed controller.
