* Floorplan: the tdc block with its rows meeting at y = 0, a strip of pulse_select's branch and leaf
* buffers along each long edge, the sensing ring above the upper strip, counter B past the right end,
* and the rest of the schematic blocks in a logic column left of the block. Each wire is its length
* there at 0.15 fF/um, the extracted figure of the block's own rails.
.subckt tdc_wires en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ strobe0 strobe1 clka clkb
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vss

* ENABLE LEAVES
* From each leaf buffer in the strip above its slice down to the enable track of the cell.
cw_en0 en0 vss 3f $ 20 um
cw_en1 en1 vss 3f $ 20 um
cw_en2 en2 vss 3f $ 20 um
cw_en3 en3 vss 3f $ 20 um
cw_en4 en4 vss 3f $ 20 um
cw_en5 en5 vss 3f $ 20 um
cw_en6 en6 vss 3f $ 20 um
cw_en7 en7 vss 3f $ 20 um
cw_en8 en8 vss 3f $ 20 um
cw_en9 en9 vss 3f $ 20 um
cw_en10 en10 vss 3f $ 20 um
cw_en11 en11 vss 3f $ 20 um
cw_en12 en12 vss 3f $ 20 um
cw_en13 en13 vss 3f $ 20 um
cw_en14 en14 vss 3f $ 20 um
cw_en15 en15 vss 3f $ 20 um
cw_en16 en16 vss 3f $ 20 um
cw_en17 en17 vss 3f $ 20 um
cw_en18 en18 vss 3f $ 20 um
cw_en19 en19 vss 3f $ 20 um
cw_en20 en20 vss 3f $ 20 um
cw_en21 en21 vss 3f $ 20 um
cw_en22 en22 vss 3f $ 20 um
cw_en23 en23 vss 3f $ 20 um
cw_en24 en24 vss 3f $ 20 um
cw_en25 en25 vss 3f $ 20 um
cw_en26 en26 vss 3f $ 20 um
cw_en27 en27 vss 3f $ 20 um
cw_en28 en28 vss 3f $ 20 um
cw_en29 en29 vss 3f $ 20 um
cw_en30 en30 vss 3f $ 20 um
cw_en31 en31 vss 3f $ 20 um

* STROBE AND COUNTER CLOCKS
cw_strobe0 strobe0 vss 3.5f $ 23 um, from the strobe tree at the left end to the upper channel
cw_strobe1 strobe1 vss 3.5f $ 23 um, to the lower channel
cw_clka clka vss 6.3f $ 42 um, from the clock inverter of cell 0 to counter A in the logic column
cw_clkb clkb vss 5.9f $ 39 um, from the clock inverter of cell 16 to counter B past the right end

* PHASE OUTPUTS
* From the q pins on the block's long edges across the strips to the core's edge.
cw_q0 q0 vss 1.8f $ 12 um
cw_q1 q1 vss 1.8f $ 12 um
cw_q2 q2 vss 1.8f $ 12 um
cw_q3 q3 vss 1.8f $ 12 um
cw_q4 q4 vss 1.8f $ 12 um
cw_q5 q5 vss 1.8f $ 12 um
cw_q6 q6 vss 1.8f $ 12 um
cw_q7 q7 vss 1.8f $ 12 um
cw_q8 q8 vss 1.8f $ 12 um
cw_q9 q9 vss 1.8f $ 12 um
cw_q10 q10 vss 1.8f $ 12 um
cw_q11 q11 vss 1.8f $ 12 um
cw_q12 q12 vss 1.8f $ 12 um
cw_q13 q13 vss 1.8f $ 12 um
cw_q14 q14 vss 1.8f $ 12 um
cw_q15 q15 vss 1.8f $ 12 um
cw_q16 q16 vss 1.8f $ 12 um
cw_q17 q17 vss 1.8f $ 12 um
cw_q18 q18 vss 1.8f $ 12 um
cw_q19 q19 vss 1.8f $ 12 um
cw_q20 q20 vss 1.8f $ 12 um
cw_q21 q21 vss 1.8f $ 12 um
cw_q22 q22 vss 1.8f $ 12 um
cw_q23 q23 vss 1.8f $ 12 um
cw_q24 q24 vss 1.8f $ 12 um
cw_q25 q25 vss 1.8f $ 12 um
cw_q26 q26 vss 1.8f $ 12 um
cw_q27 q27 vss 1.8f $ 12 um
cw_q28 q28 vss 1.8f $ 12 um
cw_q29 q29 vss 1.8f $ 12 um
cw_q30 q30 vss 1.8f $ 12 um
cw_q31 q31 vss 1.8f $ 12 um
.ends tdc_wires
