Oscillation period of the drawn TDC ring with its latches, every cell enabled

* SUPPLY
* The supply node is not called vdd, because ngspice 45 replaces a node named like a parameter
* on an instance line of more than 100 nodes.
vsupply supply 0 {vdd}

* INPUTS
* arm releases the cells from reset, then every cell is enabled at once.
varm arm 0 pwl(0 0 0.5n 0 0.52n {vdd})
venable en 0 pwl(0 0 1n 0 1.02n {vdd})

* RING
xring arm 0 0
+ en en en en en en en en en en en en en en en en
+ en en en en en en en en en en en en en en en en
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clka clkb supply 0 tdc

.control
set num_threads=1
save v(supply) v(p0)

* STEP NOTE
* A 20 ps step reads the period 0.7 % longer than a 5 ps step (6.759 against 6.714 ns at tt) for
* half the cost, which the row's bound easily absorbs.
tran 20p 24n uic
meas tran supply find v(supply) at=1n
let half = supply / 2
meas tran first when v(p0)=$&half rise=2 td=1n
meas tran last when v(p0)=$&half rise=3 td=1n
let period = (last - first) * 1e9
echo period_ns = $&period
.endc

.end
