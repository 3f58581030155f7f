.subckt latch_bank strobe arm
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ vdd vss

* STROBE TREE
xstrobe_in strobe strobe_b vdd vss tdc_buf
xstrobe_branch0 strobe_b strobe_leaf0 vdd vss tdc_buf
xstrobe_branch1 strobe_b strobe_leaf1 vdd vss tdc_buf
xstrobe_branch2 strobe_b strobe_leaf2 vdd vss tdc_buf
xstrobe_branch3 strobe_b strobe_leaf3 vdd vss tdc_buf

* LATCHES
xlatch0 strobe_leaf0 p0 n0 arm q0 vdd vss sa_latch
xlatch1 strobe_leaf0 p1 n1 arm q1 vdd vss sa_latch
xlatch2 strobe_leaf0 p2 n2 arm q2 vdd vss sa_latch
xlatch3 strobe_leaf0 p3 n3 arm q3 vdd vss sa_latch
xlatch4 strobe_leaf0 p4 n4 arm q4 vdd vss sa_latch
xlatch5 strobe_leaf0 p5 n5 arm q5 vdd vss sa_latch
xlatch6 strobe_leaf0 p6 n6 arm q6 vdd vss sa_latch
xlatch7 strobe_leaf0 p7 n7 arm q7 vdd vss sa_latch
xlatch8 strobe_leaf1 p8 n8 arm q8 vdd vss sa_latch
xlatch9 strobe_leaf1 p9 n9 arm q9 vdd vss sa_latch
xlatch10 strobe_leaf1 p10 n10 arm q10 vdd vss sa_latch
xlatch11 strobe_leaf1 p11 n11 arm q11 vdd vss sa_latch
xlatch12 strobe_leaf1 p12 n12 arm q12 vdd vss sa_latch
xlatch13 strobe_leaf1 p13 n13 arm q13 vdd vss sa_latch
xlatch14 strobe_leaf1 p14 n14 arm q14 vdd vss sa_latch
xlatch15 strobe_leaf1 p15 n15 arm q15 vdd vss sa_latch
xlatch16 strobe_leaf2 p16 n16 arm q16 vdd vss sa_latch
xlatch17 strobe_leaf2 p17 n17 arm q17 vdd vss sa_latch
xlatch18 strobe_leaf2 p18 n18 arm q18 vdd vss sa_latch
xlatch19 strobe_leaf2 p19 n19 arm q19 vdd vss sa_latch
xlatch20 strobe_leaf2 p20 n20 arm q20 vdd vss sa_latch
xlatch21 strobe_leaf2 p21 n21 arm q21 vdd vss sa_latch
xlatch22 strobe_leaf2 p22 n22 arm q22 vdd vss sa_latch
xlatch23 strobe_leaf2 p23 n23 arm q23 vdd vss sa_latch
xlatch24 strobe_leaf3 p24 n24 arm q24 vdd vss sa_latch
xlatch25 strobe_leaf3 p25 n25 arm q25 vdd vss sa_latch
xlatch26 strobe_leaf3 p26 n26 arm q26 vdd vss sa_latch
xlatch27 strobe_leaf3 p27 n27 arm q27 vdd vss sa_latch
xlatch28 strobe_leaf3 p28 n28 arm q28 vdd vss sa_latch
xlatch29 strobe_leaf3 p29 n29 arm q29 vdd vss sa_latch
xlatch30 strobe_leaf3 p30 n30 arm q30 vdd vss sa_latch
xlatch31 strobe_leaf3 p31 n31 arm q31 vdd vss sa_latch
.ends latch_bank
