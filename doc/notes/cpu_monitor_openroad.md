# OpenROAD left out of the CPU table

## What failed

The CPU table of the whole CI run of 79c5ba8 gave the flow bench 0.1 CPU-minutes and the power bench 5.3, although each ran the controller's stock flow, about 12 CPU-minutes.

## Cause

scripts/cpu_monitor.py counts processes by name, and OpenROAD runs as openroad.bin behind a wrapper script named openroad. Only the short Yosys step was seen.

## Fix

The monitor counts yosys, yosys-abc and openroad.bin, and tests/test_cpu_monitor.py holds the names and the bench of a flow folder. In the whole CI run of f792e6f the flow bench read 13.6 CPU-minutes and the power bench 17.4.
