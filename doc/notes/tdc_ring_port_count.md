# tdc_ring loses its supply in ngspice

## What failed

The first dnl run found no ring crossing at all. Every rail sat near 0.1 V, the tap inverters gave 0 V with 0 V at their inputs, and the supply delivered about 1 uA. The cells of pulse_select and latch_bank in the same deck were powered.

## Cause

tdc_ring has 101 ports. On an instance line with more than 100 nodes, ngspice 45 replaces a node whose name equals a parameter (here the node vdd and the signoff parameter vdd) with the parameter's text, so the cells inside hang on a floating node called `{vdd}`. `listing expand` shows it. A test subcircuit with 100 ports works and one with 101 fails, and the failure goes away when no parameter is named like the node. A tdc_ring instance inside another subcircuit (core) fails the same way.

## Fix

The benches name their supply node `supply` and feed it from `{vdd}`. Every deck that places tdc_ring, including the core through its own vdd port, must not connect a node named vdd to it. Shortening the port list would also avoid it.
