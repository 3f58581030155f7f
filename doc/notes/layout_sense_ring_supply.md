# Supply strap of the sensing ring

## What failed

The first sense_ring layout took vdd and vss on single 0.2 um Metal3 tracks in its channel, 211 um long, so each rail was about 93 ohm from end to end (88 mohm per square). The TDC draws 0.55 mA on average, and the ring's lap moves 150 to 341 C per volt of supply, so every ohm that the ring shares with the TDC costs 0.09 to 0.19 C. The extracted netlists carry capacitance only, so no bench showed it.

## Cause

The supplies were packed into the channel with the signal tracks, at signal width, and nothing kept the ring's supply apart from the rest of the core.

## Fix

vdd and vss of sense_ring are each a strap of its own below the signal channel. Each strap is 7.00 um of Metal2 with 7.00 um of Metal3 on top, joined by via2 cuts at a 1 um grid, and runs the whole block from x = 0 to 214.95 um, so it reaches both edges. The pins are labelled at the left edge. Every source column lands on its strap through a column of 13 via1 cuts. The straps carry only the ring's own current. The route from the macro's supply pin to the block edge is drawn with the core and must be a strap of its own as well.

We sized the straps for under 1 mV at the far cell, with both rails counted and the whole peak current at the far end. The resistance of one strap (30.7 squares on each metal, the two metals in parallel) comes from the kit's sheet resistances in its Magic extraction rules, 88 mohm per square typical and 103 high for Metal2 and Metal3, and from the temperature coefficient of its parasitic wire model, 3.53e-3 per K from 27 C.

| strap resistance | typical sheet | high sheet |
|---|---|---|
| 25 C | 1.342 ohm | 1.570 ohm |
| 100 C | 1.699 ohm | 1.989 ohm |
| 0 C | 1.222 ohm | 1.431 ohm |

The supply currents come from benches/layout_sense_ring_supply.sp on the extracted block, over four laps from the second one, with the load on close fed from its own source. The rows vdd_peak and vss_peak of `signoff run signoff/sense_ring.toml` give the peaks at tt, ss and ff, and `signoff sim signoff/sense_ring.toml supply --corner ff --at temp=0` gave the last line. The ff deck rerun with a 1 ps step read 221.8 and 227.0 uA peak, so the 5 ps step holds.

| corner | average | vdd peak | vss peak | drop at the far cell, high sheet | typical sheet |
|---|---|---|---|---|---|
| tt, 1.2 V, 25 C | 121.1 uA | 166.8 uA | 172.7 uA | 0.533 mV | 0.456 mV |
| ss, 1.08 V, 0 C | 81.4 uA | 108.6 uA | 109.6 uA | 0.312 mV | 0.267 mV |
| ff, 1.32 V, 100 C | 155.3 uA | 221.7 uA | 226.8 uA | 0.892 mV | 0.762 mV |
| ff, 1.32 V, 0 C | 191.3 uA | 264.0 uA | 273.3 uA | 0.769 mV | 0.657 mV |

The drop is the sum of the two peaks times the resistance of one strap at the corner's temperature. At the average current, spread evenly along the row, the far cell loses 0.309 mV at ff and 100 C. The rows hold each peak at 250 uA or less, the current at which both rails together drop 0.99 mV with the high sheet at 100 C. A peak above that means the straps must be widened.

Note that a cell's own source columns are not part of the strap. They carry only that cell's current, and the vdd columns now cross the vss strap, 7.8 um more of 0.2 um Metal1 (about 4 ohm) than before.

The straps add 193 fF between vdd and vss inside the block. Taking the supplies out of the packed channel also moved every signal track up by one pitch, which took about 1 fF off each ring node (5.08 to 8.27 fF, 6.75 fF on average, against 6.11 to 8.87 and 7.73 before) and shortened the lap.

| lap, `signoff run signoff/sense_ring.toml`, extracted | tt | ss | ff |
|---|---|---|---|
| before the straps | 4.572 ns | 5.822 ns | 4.383 ns |
| with the straps | 4.406 ns | 5.598 ns | 4.235 ns |

DRC and LVS stay clean, `make rules` finds no wide-line spacing error on the straps, and the block grew from 1836 to 4735 um2.
