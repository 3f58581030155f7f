* The supply is not called vdd here, because ngspice 45 replaces a node that is named like a parameter on
* an instance line of more than 100 nodes, and the tdc line is that long.
.subckt core clk arm start mode ref done a0 a1 a2 a3 a4 a5 a6 a7 a8
+ b0 b1 b2 b3 b4 b5 b6 b7 b8
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd_core vss

* ARM BUFFER
* arm resets over a hundred cells across the core. Driven straight from the controller's output cell its
* edge took 1.1 ns at tt, and slow-corner mismatch runs stopped with a time step too small during that edge.
* arm_core carries roughly 1.3 pF of gates and wiring (from its slope of 1 V/ns on one tdc_buf at the slow
* corner, 0.8 ns edge), and the stops came back, so four drive it in parallel and tdc_leaf drives them.
* Its wire runs from the logic column to the arm column past the right end of the tdc block and to the
* blocks of the logic column.
xarm_in arm arm_b vdd_core vss tdc_leaf
xarm_drive0 arm_b arm_core vdd_core vss tdc_buf
xarm_drive1 arm_b arm_core vdd_core vss tdc_buf
xarm_drive2 arm_b arm_core vdd_core vss tdc_buf
xarm_drive3 arm_b arm_core vdd_core vss tdc_buf
cw_arm_core arm_core vss 44f $ 292 um

* LAUNCH GATING
* start is held by arm, so the ring and the XOR stay quiet from arm falling until start falls.
xlaunch_nand start arm_core launch_b vdd_core vss nand2
xlaunch_inv launch_b launch vdd_core vss inv

* SENSING PULSE
xsense_ring launch stop ref close vdd_core vss sense_ring
xlap_counter close mode arm_core stop vdd_core vss lap_counter
xpulse_former launch stop sensepulse vdd_core vss pulse_former
xsense_wires launch stop close vss sense_wires
cw_sensepulse sensepulse vss 3f $ 20 um, inside the logic column

* REFERENCE PULSE
xref_gate clk launch ref arm_core refpulse vdd_core vss ref_gate
cw_refpulse refpulse vss 3f $ 20 um, inside the logic column

* TDC
xpulse_select arm_core ref refpulse sensepulse tdc_enable
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ vdd_core vss pulse_select
xtdc arm_core strobe0 strobe1
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clka clkb vdd_core vss tdc
xstrobe_done tdc_enable arm_core strobe done vdd_core vss strobe_done
xstrobe_tree strobe strobe0 strobe1 vdd_core vss strobe_tree
xtdc_wires en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ strobe0 strobe1 clka clkb
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vss tdc_wires
xcoarse_counters clka clkb arm_core a0 a1 a2 a3 a4 a5 a6 a7 a8
+ b0 b1 b2 b3 b4 b5 b6 b7 b8
+ vdd_core vss coarse_counters
.ends core

