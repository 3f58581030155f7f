Design review
=============

Findings R1 to R8 are the faults listed in the Design review of the architecture, and S1 and S2 come from a second reading of the plan. Each is stated here in the project's own words with its failing case, its fix in the built design, and the test or run that covers it. Where the test is not in yet, the pending row that says so is named.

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
     - ``make slope`` at tt, 1.2 V gave fast codes 1423 and 1673 and fine codes 11308 and 13308 at 25 and 100 C, a slope ratio of 8.000. The model test of the ratio is pending (``model``).
   * - R3
     - Co-simulating the whole controller puts the reset calibration in front of every transistor conversion, 30 to 50 minutes a run.
     - serious
     - Whole-circuit decks co-simulate only the sequencer and decoder through a bench wrapper, from one cycle before start to capture. The sweep runs its decks in parallel, and power comes from one conversion's charge plus the idle current.
     - CPU time of one convert deck and one sweep at the slow corner, and the CI wall time, in the README.
   * - R4
     - About 90 to 140 flip-flops clocked at 10 MHz cost 27 to 50 uW, above the power limit, while the transistor row reads a few uW.
     - serious
     - Clock gating of every register but the timer, the state and the synchroniser. The power figure adds the routed controller's power to the core's (see S2).
     - pending (``calibration_logic``, ``flow``).
   * - R5
     - A done that is only the delayed strobe is high before start, so conversions are captured early. A one-shot done is too short for the synchroniser.
     - serious
     - A flag set by tdc_enable and cleared by arm low. The strobe is the flag and not tdc_enable, delayed, and done is a level held until arm falls.
     - The convert deck counts a conversion only when done is low as start rises and rises after tdc_enable falls, at every corner. Fine and reference conversions share its measures (``convert_fine`` and ``convert_ref`` benches) and have not been run through them yet.
   * - R6
     - Chord slopes with one breakpoint at 25 C leave 2 to 3.6 C at mid-segment, because the tempco of the code falls from 25 to 100 C.
     - serious
     - Minimax slopes through the 25 C point and rounding before the shift.
     - pending (``model``, ``calibration_logic``).
   * - R7
     - A 2 ps skew budget does not hold under mismatch, and the cells freeze on tdc_enable, so its skew sets the bins while the first DNL bench timed the strobe.
     - moderate
     - tdc_enable skew is budgeted at 3 sigma within 0.1 LSB at the fast corner, and the DNL bench times each crossing against that cell's own tdc_enable arrival.
     - dnl bench, 30 samples at every corner. Its bin arithmetic is run on ideal rails with known bins and a late enable in tests/test_dnl_arithmetic.py.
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
     - power bench. It fails until the flow exists (pending ``thermometer:spec:power``).
