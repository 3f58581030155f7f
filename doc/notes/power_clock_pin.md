# Charge into the core's clk pin

## What failed

The power bench counted the current of the core's own supply source, but the core's clk pin was driven by a bench buffer on the shared bench supply. The charge that the clk edges put into the reference gate's flip-flops, which are clocked all the time, was therefore counted nowhere, neither in the core's figure nor in the controller's.

## Cause

The clk buffer sat on the same source as the input buffers and output loads of the bench, whose current the bench leaves out on purpose.

## Fix

The clk buffer has its own source (vclock_supply) in the core bench include, which changes no waveform in any deck. The power deck integrates that source over the conversion window and the idle span as it does the core's, and prints clock_charge_pc and clock_idle_na beside charge_pc and idle_na. The power script prints clock_uw next to core_uw and adds it to average_uw, and it fails when the clk figures are missing. The buffer's own switching is in the figure too, so it is an upper bound on the pin's share.

## Runs

`signoff sim signoff/thermometer.toml power --corner typical --samples 0`, drawn blocks extracted and leaf cells from their schematics. Both runs exit without average_uw, because the controller has no routed power yet.

| run | charge_pc | idle_na | clock_charge_pc | clock_idle_na | core_uw | clock_uw |
|---|---|---|---|---|---|---|
| clk buffer on the bench supply | 60.600 | 295.73 | not measured | not measured | 3.9785 | not measured |
| clk buffer on its own source | 60.597 | 295.73 | 0.1374 | 199.21 | 3.9783 | 0.2389 |

The clk pin adds about 6 % to the core's power at 50 kS/s, almost all of it in the idle span, where clk keeps running at 10 MHz.
