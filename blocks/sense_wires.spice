* Lengths in the floorplan of the tdc block's wires, at 0.15 fF/um, with the sensing ring above the
* upper strip of the tdc block and its ports at its left end, beside the logic column.
.subckt sense_wires launch stop close vss
cw_launch launch vss 4.5f $ 30 um, to the sensing ring's start, the pulse former and the reference gate
cw_stop stop vss 3.8f $ 25 um, to the pulse former and the sensing ring's stop
cw_close close vss 8.3f $ 55 um, from the sensing ring's close to the lap counter
.ends sense_wires
