Latches of the tdc block resolving a 20 mV differential input each

* SUPPLY
* The supply node is not called vdd, because ngspice 45 replaces a node named like a parameter
* on an instance line of more than 100 nodes.
vsupply supply 0 {vdd}

* CONTROLS
* arm releases the latches from reset, and the strobe rises 1 ns later. Every cell stays disabled,
* so its rails float but for its minimum-size keeper, and the sources below set them.
varm arm 0 pwl(0 0 1n 0 1.02n {vdd})
vstrobe strobe 0 pwl(0 0 2n 0 2.05n {vdd})

* INPUTS
* Each latch sees 20 mV about a common level of 0.8 vdd, positive on even latches and negative
* on odd ones, so it must return 1 on even and 0 on odd latches.
vp0 p0 0 {0.8 * vdd + 0.01}
vn0 n0 0 {0.8 * vdd - 0.01}
vn1 n1 0 {0.8 * vdd + 0.01}
vp1 p1 0 {0.8 * vdd - 0.01}
vp2 p2 0 {0.8 * vdd + 0.01}
vn2 n2 0 {0.8 * vdd - 0.01}
vn3 n3 0 {0.8 * vdd + 0.01}
vp3 p3 0 {0.8 * vdd - 0.01}
vp4 p4 0 {0.8 * vdd + 0.01}
vn4 n4 0 {0.8 * vdd - 0.01}
vn5 n5 0 {0.8 * vdd + 0.01}
vp5 p5 0 {0.8 * vdd - 0.01}
vp6 p6 0 {0.8 * vdd + 0.01}
vn6 n6 0 {0.8 * vdd - 0.01}
vn7 n7 0 {0.8 * vdd + 0.01}
vp7 p7 0 {0.8 * vdd - 0.01}
vp8 p8 0 {0.8 * vdd + 0.01}
vn8 n8 0 {0.8 * vdd - 0.01}
vn9 n9 0 {0.8 * vdd + 0.01}
vp9 p9 0 {0.8 * vdd - 0.01}
vp10 p10 0 {0.8 * vdd + 0.01}
vn10 n10 0 {0.8 * vdd - 0.01}
vn11 n11 0 {0.8 * vdd + 0.01}
vp11 p11 0 {0.8 * vdd - 0.01}
vp12 p12 0 {0.8 * vdd + 0.01}
vn12 n12 0 {0.8 * vdd - 0.01}
vn13 n13 0 {0.8 * vdd + 0.01}
vp13 p13 0 {0.8 * vdd - 0.01}
vp14 p14 0 {0.8 * vdd + 0.01}
vn14 n14 0 {0.8 * vdd - 0.01}
vn15 n15 0 {0.8 * vdd + 0.01}
vp15 p15 0 {0.8 * vdd - 0.01}
vp16 p16 0 {0.8 * vdd + 0.01}
vn16 n16 0 {0.8 * vdd - 0.01}
vn17 n17 0 {0.8 * vdd + 0.01}
vp17 p17 0 {0.8 * vdd - 0.01}
vp18 p18 0 {0.8 * vdd + 0.01}
vn18 n18 0 {0.8 * vdd - 0.01}
vn19 n19 0 {0.8 * vdd + 0.01}
vp19 p19 0 {0.8 * vdd - 0.01}
vp20 p20 0 {0.8 * vdd + 0.01}
vn20 n20 0 {0.8 * vdd - 0.01}
vn21 n21 0 {0.8 * vdd + 0.01}
vp21 p21 0 {0.8 * vdd - 0.01}
vp22 p22 0 {0.8 * vdd + 0.01}
vn22 n22 0 {0.8 * vdd - 0.01}
vn23 n23 0 {0.8 * vdd + 0.01}
vp23 p23 0 {0.8 * vdd - 0.01}
vp24 p24 0 {0.8 * vdd + 0.01}
vn24 n24 0 {0.8 * vdd - 0.01}
vn25 n25 0 {0.8 * vdd + 0.01}
vp25 p25 0 {0.8 * vdd - 0.01}
vp26 p26 0 {0.8 * vdd + 0.01}
vn26 n26 0 {0.8 * vdd - 0.01}
vn27 n27 0 {0.8 * vdd + 0.01}
vp27 p27 0 {0.8 * vdd - 0.01}
vp28 p28 0 {0.8 * vdd + 0.01}
vn28 n28 0 {0.8 * vdd - 0.01}
vn29 n29 0 {0.8 * vdd + 0.01}
vp29 p29 0 {0.8 * vdd - 0.01}
vp30 p30 0 {0.8 * vdd + 0.01}
vn30 n30 0 {0.8 * vdd - 0.01}
vn31 n31 0 {0.8 * vdd + 0.01}
vp31 p31 0 {0.8 * vdd - 0.01}

* TDC BLOCK
xtdc arm strobe strobe
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clka clkb supply 0 tdc

.control
set num_threads=1
save v(supply) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
tran 5p 5n
meas tran supply find v(supply) at=1n
let half = supply / 2
let resolved = 0
meas tran q0 find v(q0) at=5n
let resolved = resolved + (q0 gt half)
meas tran q1 find v(q1) at=5n
let resolved = resolved + (q1 lt half)
meas tran q2 find v(q2) at=5n
let resolved = resolved + (q2 gt half)
meas tran q3 find v(q3) at=5n
let resolved = resolved + (q3 lt half)
meas tran q4 find v(q4) at=5n
let resolved = resolved + (q4 gt half)
meas tran q5 find v(q5) at=5n
let resolved = resolved + (q5 lt half)
meas tran q6 find v(q6) at=5n
let resolved = resolved + (q6 gt half)
meas tran q7 find v(q7) at=5n
let resolved = resolved + (q7 lt half)
meas tran q8 find v(q8) at=5n
let resolved = resolved + (q8 gt half)
meas tran q9 find v(q9) at=5n
let resolved = resolved + (q9 lt half)
meas tran q10 find v(q10) at=5n
let resolved = resolved + (q10 gt half)
meas tran q11 find v(q11) at=5n
let resolved = resolved + (q11 lt half)
meas tran q12 find v(q12) at=5n
let resolved = resolved + (q12 gt half)
meas tran q13 find v(q13) at=5n
let resolved = resolved + (q13 lt half)
meas tran q14 find v(q14) at=5n
let resolved = resolved + (q14 gt half)
meas tran q15 find v(q15) at=5n
let resolved = resolved + (q15 lt half)
meas tran q16 find v(q16) at=5n
let resolved = resolved + (q16 gt half)
meas tran q17 find v(q17) at=5n
let resolved = resolved + (q17 lt half)
meas tran q18 find v(q18) at=5n
let resolved = resolved + (q18 gt half)
meas tran q19 find v(q19) at=5n
let resolved = resolved + (q19 lt half)
meas tran q20 find v(q20) at=5n
let resolved = resolved + (q20 gt half)
meas tran q21 find v(q21) at=5n
let resolved = resolved + (q21 lt half)
meas tran q22 find v(q22) at=5n
let resolved = resolved + (q22 gt half)
meas tran q23 find v(q23) at=5n
let resolved = resolved + (q23 lt half)
meas tran q24 find v(q24) at=5n
let resolved = resolved + (q24 gt half)
meas tran q25 find v(q25) at=5n
let resolved = resolved + (q25 lt half)
meas tran q26 find v(q26) at=5n
let resolved = resolved + (q26 gt half)
meas tran q27 find v(q27) at=5n
let resolved = resolved + (q27 lt half)
meas tran q28 find v(q28) at=5n
let resolved = resolved + (q28 gt half)
meas tran q29 find v(q29) at=5n
let resolved = resolved + (q29 lt half)
meas tran q30 find v(q30) at=5n
let resolved = resolved + (q30 gt half)
meas tran q31 find v(q31) at=5n
let resolved = resolved + (q31 lt half)
echo resolved = $&resolved
.endc

.end
