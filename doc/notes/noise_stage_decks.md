# Noise decks of the ring stages

## What failed

The first noise decks of one sensing stage and one TDC cell did not give a figure at every corner. They named wire loads (sense_wire, tdc_wire, tdc_pair_wire) that no file defined. At slow the TDC cell's transient ended before its falling edge, so the fall delay was not measured. The save list of the transient also left .noise with no vector to integrate.

## Cause

The decks were written against the schematic blocks, which have no extracted wiring, and their transient length was set at typical, where the cell is about 60 % faster than at slow.

## Fix

fundelaythermometer/jitter.py reads the wire loads from the corner's extracted netlist (median over the ring's nodes) and refuses a netlist without them. The TDC transient runs 1.2 ns instead of 0.9 ns, and the decks clear the save list before .noise. Both decks then gave figures at all five corners, with the Sparse solver in every analysis (`signoff sim` at each corner, blocks extracted).
