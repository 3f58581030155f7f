.include $ROOT/blocks/pulse_select.spice
.include $ROOT/blocks/tdc.spice
.include $ROOT/blocks/tdc_wires.spice

* SUPPLY
* The supply node is not called vdd: ngspice 45 turns a node named like a parameter into the
* parameter's text on an instance line of more than 100 nodes.
vsupply supply 0 {vdd}

* INPUTS
varm arm_source 0 pwl(0 0 0.2n 0 0.22n {vdd})
rarm arm_source arm_r 1k
xarm1 arm_r arm_m supply 0 inv
xarm2 arm_m arm supply 0 tdc_buf
vsense sense_source 0 pwl(0 0 0.5n 0 0.52n {vdd})
rsense sense_source sense_r 1k
xsense1 sense_r sense_m supply 0 inv
xsense2 sense_m sensepulse supply 0 inv

* TDC AS IN THE CORE
xselect arm 0 0 sensepulse tdc_enable
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ supply 0 pulse_select
xtdc arm 0 0
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clka clkb supply 0 tdc
xwires en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ 0 0 clka clkb
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ 0 tdc_wires

* COUNTER LOADS AND END OF THE RUN
* The first stage on each tap is the load of a coarse counter. Counting on from clka, the third stage
* rises at the fourth clka edge, where the run ends.
xcount_a clka arm count0 count0_n supply 0 tff
xcount_a1 count0_n arm count1 count1_n supply 0 tff
xcount_a2 count1_n arm count2 count2_n supply 0 tff
xcount_b clkb arm count_b0 count_b0_n supply 0 tff
