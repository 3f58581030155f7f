# First command on a fresh clone

## What failed

On a fresh clone, `make typical MODE=fast TEMP=25` stopped at once with "SIGNOFF ERROR: schematic of sense_ring: there is no file build/layout/sense_ring.spice". CI never met it, because `make test` draws the layout before `signoff run`.

## Cause

The simulating targets depended on the cell netlists and the co-simulated logic only. `signoff sim` extracts sense_ring, tdc_ring and latch_bank from their GDS and compares them with the netlists that `make layout` writes, so a clone without build/layout has nothing to simulate.

## Fix

Every simulating target depends on `all layout` (SIMULATION_INPUTS in the Makefile), and `python -m fundelaythermometer.model` runs `make all layout` before its block runs. tests/test_make_prerequisites.py runs `make -n` of each simulating target in a fresh clone of HEAD and fails when a file that the configuration hands to `signoff sim` would not be built. The command then ran as written on a fresh clone with an empty HOME (doc/runs.md, newcomer run).
