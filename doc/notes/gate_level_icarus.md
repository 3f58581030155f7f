# Gate-level workload run in Icarus

## What failed

Icarus stopped on the kit's cell models with "sorry: ifnone with an edge-sensitive path is not supported", before the workload of the controller could run on its routed netlist.

## Cause

The scan flip-flops (sg13g2_sdfbbp, sg13g2_sdfrbp and sg13g2_sdfrbpq) carry `ifnone` clauses on edge-sensitive paths in their specify blocks. Icarus elaborates every module of the file, so cells that the netlist does not use stop it too. Removing the whole specify blocks instead left the outputs unknown, because the flip-flops take their inputs through the delayed nets that the $setuphold checks drive.

## Fix

The workload run gets a run-time copy of the kit's models, in its own run folder, with its `ifnone` paths removed, those of the combinational cells too (fundelaythermometer/logic_power.py). Every path delay in the models is zero, so nothing that the run measures changes.
