# Freeze sweep of the TDC

The freeze sweep stops the TDC ring at 64 instants spread over one ring period and reads the phase word from the latch bank after the strobe. It is repeated from four start phases, a quarter cell apart, and decodes each word to the position p by the decoder's rule.

`make freeze` was run once on the schematic at tt, 1.2 V, 25 C (ring period 2.773 ns, LSB 43.3 ps). It printed `freeze_failures = 0`.

| start phase | every p exactly once | p advances by one each step | steps with a cell mid-swing at the freeze |
|---|---|---|---|
| 0 | yes | yes | 0 of 64 |
| 1 | yes | yes | 64 of 64 |
| 2 | yes | yes | 64 of 64 |
| 3 | yes | yes | 0 of 64 |

In phases 1 and 2 the freeze falls while one cell is switching. That cell was always the one just flipping, and it always latched as flipped, so no bubble reached the decoder. The strobe followed the trunk of tdc_enable by 237 ps and done by 1.89 ns.

The sweep has not been run at other corners or with mismatch.
