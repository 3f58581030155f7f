# Clock power of the routed controller

## What failed

The first routed controller drew 49.2 uW on the 50 kS/s workload with its registers clock-gated, against 22.2 uW for the synthesised netlist on the same activity. With the core's 3.37 uW the power row would have read about 53 uW against its limit of 30.

## Cause

The stock clock tree was built of sg13g2_buf_16, and the tree builder added six delay buffers on the free clk to balance the 22 free-running registers and the clock gate against the latency of the gated tree. Each of those 14 buffers drew about 1.45 uW of internal power at 10 MHz, 29 uW in all, while the clk pins of the 222 registers that they drive switch only during a conversion. The synthesised netlist has no tree, so its figure left the cost out.

The free-running registers were the second largest share. A dfrbpq_1 draws about 0.54 uW at 10 MHz on its clock pin alone, and the timer's 10-bit count ran on the free clk.

## Fix

- The tree is built of sg13g2_buf_2 and sg13g2_buf_4 with `-no_insertion_delay`, so no delay buffer balances the free leaves against the gated ones. The hold repair put 22 buffers on the data paths that the skew affects (flow log of the cts step).
- The timer counts prescaler turns of eight cycles. The 3-bit prescaler and the mode register are the only free-running registers left in it, and the 7-bit turn counter sits behind a clock gate of its own that opens on the last cycle of each turn. The logic bench checks the 200- and 1000-cycle spacing of conversions, and tests/test_synthesis.py which registers sit behind which gate.
- The power bench takes the controller from the routed netlist, as the flow bench does, so the trees are in the row.

## Runs

Routed netlist, typical Liberty, routed parasitics, the workload bench of flow/controller (four conversion periods after calibration).

| controller | clock-gated | of which clock network | ungated |
|---|---|---|---|
| stock tree of sg13g2_buf_16 | 49.2 uW | 29.2 uW | 251.3 uW |
| small buffers, no insertion delay | 26.2 uW | 6.3 uW | 171.4 uW |
| and the prescaled timer | 23.0 uW | 6.6 uW | 174.1 uW |
| and 55 % utilisation in place of 35 % (die 330 um square, not 404) | 22.9 uW | 6.5 uW | 173.2 uW |
