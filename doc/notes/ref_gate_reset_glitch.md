# Reference gate glitch at arm fall

The reference gate passes one clk period with two flip-flops on clk. The first captures start AND ref, the second copies the first one period later, and the pulse is first AND NOT second.

## What failed

The first netlist formed the pulse as a NOR of first_n and second. At tt, 1.2 V the pulse was one period and 28 ps long, but when arm fell it also gave a second pulse of about 100 ps, 280 ps after arm.

## Cause

The asynchronous clear reaches q faster than qb in dffr. The feedback NAND drives q low through one inverter, while qb rises only after the slave latch has flipped. So second fell before first_n rose, and for that moment the NOR saw both inputs low.

## Fix

arm now gates both NOR inputs through a NAND2 each (open_n from first, cut from second_n), so the pulse is forced low as soon as arm falls and before either flip-flop moves. The extra gate made the width error +45 ps in one arrangement and -35 ps in another, so the input order was chosen to balance the two edges. open_n takes the NOR input next to the output, which speeds the rising edge through the pmos stack.

| netlist | width error at tt (ps) | pulse at arm fall |
|---|---|---|
| NOR of first_n and second | +28 | 100 ps glitch |
| NOR of first_n and cut | +45 | none |
| NOR of open_n (outer input) and cut | -35 | none |
| NOR of cut and open_n (inner input) | -11 | none |

The limit is one clk period within 50 ps.
