.subckt tdc arm strobe0 strobe1
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+ p16 p17 p18 p19 p20 p21 p22 p23 p24 p25 p26 p27 p28 p29 p30 p31
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+ n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ clka clkb vdd vss

* CELLS
* Odd cells are placed with their rails swapped, so that the reset leaves p high there.
* The rails cross from cell 31 into cell 0, which closes the loop on exactly 32 cells.
xcell0 n31 p31 en0 arm p0 n0 vdd vss tdc_cell
xcell1 n0 p0 en1 arm n1 p1 vdd vss tdc_cell
xcell2 p1 n1 en2 arm p2 n2 vdd vss tdc_cell
xcell3 n2 p2 en3 arm n3 p3 vdd vss tdc_cell
xcell4 p3 n3 en4 arm p4 n4 vdd vss tdc_cell
xcell5 n4 p4 en5 arm n5 p5 vdd vss tdc_cell
xcell6 p5 n5 en6 arm p6 n6 vdd vss tdc_cell
xcell7 n6 p6 en7 arm n7 p7 vdd vss tdc_cell
xcell8 p7 n7 en8 arm p8 n8 vdd vss tdc_cell
xcell9 n8 p8 en9 arm n9 p9 vdd vss tdc_cell
xcell10 p9 n9 en10 arm p10 n10 vdd vss tdc_cell
xcell11 n10 p10 en11 arm n11 p11 vdd vss tdc_cell
xcell12 p11 n11 en12 arm p12 n12 vdd vss tdc_cell
xcell13 n12 p12 en13 arm n13 p13 vdd vss tdc_cell
xcell14 p13 n13 en14 arm p14 n14 vdd vss tdc_cell
xcell15 n14 p14 en15 arm n15 p15 vdd vss tdc_cell
xcell16 p15 n15 en16 arm p16 n16 vdd vss tdc_cell
xcell17 n16 p16 en17 arm n17 p17 vdd vss tdc_cell
xcell18 p17 n17 en18 arm p18 n18 vdd vss tdc_cell
xcell19 n18 p18 en19 arm n19 p19 vdd vss tdc_cell
xcell20 p19 n19 en20 arm p20 n20 vdd vss tdc_cell
xcell21 n20 p20 en21 arm n21 p21 vdd vss tdc_cell
xcell22 p21 n21 en22 arm p22 n22 vdd vss tdc_cell
xcell23 n22 p22 en23 arm n23 p23 vdd vss tdc_cell
xcell24 p23 n23 en24 arm p24 n24 vdd vss tdc_cell
xcell25 n24 p24 en25 arm n25 p25 vdd vss tdc_cell
xcell26 p25 n25 en26 arm p26 n26 vdd vss tdc_cell
xcell27 n26 p26 en27 arm n27 p27 vdd vss tdc_cell
xcell28 p27 n27 en28 arm p28 n28 vdd vss tdc_cell
xcell29 n28 p28 en29 arm n29 p29 vdd vss tdc_cell
xcell30 p29 n29 en30 arm p30 n30 vdd vss tdc_cell
xcell31 n30 p30 en31 arm n31 p31 vdd vss tdc_cell

* TAPS
* Every rail gets the same tap. The unused tap outputs carry a load equal to the clock inverter.
xtap_p0 p0 tap_p0 vdd vss tdc_tap
xtap_n0 n0 tap_n0 vdd vss tdc_tap
xtap_p1 p1 tap_p1 vdd vss tdc_tap
xtap_n1 n1 tap_n1 vdd vss tdc_tap
xtap_p2 p2 tap_p2 vdd vss tdc_tap
xtap_n2 n2 tap_n2 vdd vss tdc_tap
xtap_p3 p3 tap_p3 vdd vss tdc_tap
xtap_n3 n3 tap_n3 vdd vss tdc_tap
xtap_p4 p4 tap_p4 vdd vss tdc_tap
xtap_n4 n4 tap_n4 vdd vss tdc_tap
xtap_p5 p5 tap_p5 vdd vss tdc_tap
xtap_n5 n5 tap_n5 vdd vss tdc_tap
xtap_p6 p6 tap_p6 vdd vss tdc_tap
xtap_n6 n6 tap_n6 vdd vss tdc_tap
xtap_p7 p7 tap_p7 vdd vss tdc_tap
xtap_n7 n7 tap_n7 vdd vss tdc_tap
xtap_p8 p8 tap_p8 vdd vss tdc_tap
xtap_n8 n8 tap_n8 vdd vss tdc_tap
xtap_p9 p9 tap_p9 vdd vss tdc_tap
xtap_n9 n9 tap_n9 vdd vss tdc_tap
xtap_p10 p10 tap_p10 vdd vss tdc_tap
xtap_n10 n10 tap_n10 vdd vss tdc_tap
xtap_p11 p11 tap_p11 vdd vss tdc_tap
xtap_n11 n11 tap_n11 vdd vss tdc_tap
xtap_p12 p12 tap_p12 vdd vss tdc_tap
xtap_n12 n12 tap_n12 vdd vss tdc_tap
xtap_p13 p13 tap_p13 vdd vss tdc_tap
xtap_n13 n13 tap_n13 vdd vss tdc_tap
xtap_p14 p14 tap_p14 vdd vss tdc_tap
xtap_n14 n14 tap_n14 vdd vss tdc_tap
xtap_p15 p15 tap_p15 vdd vss tdc_tap
xtap_n15 n15 tap_n15 vdd vss tdc_tap
xtap_p16 p16 tap_p16 vdd vss tdc_tap
xtap_n16 n16 tap_n16 vdd vss tdc_tap
xtap_p17 p17 tap_p17 vdd vss tdc_tap
xtap_n17 n17 tap_n17 vdd vss tdc_tap
xtap_p18 p18 tap_p18 vdd vss tdc_tap
xtap_n18 n18 tap_n18 vdd vss tdc_tap
xtap_p19 p19 tap_p19 vdd vss tdc_tap
xtap_n19 n19 tap_n19 vdd vss tdc_tap
xtap_p20 p20 tap_p20 vdd vss tdc_tap
xtap_n20 n20 tap_n20 vdd vss tdc_tap
xtap_p21 p21 tap_p21 vdd vss tdc_tap
xtap_n21 n21 tap_n21 vdd vss tdc_tap
xtap_p22 p22 tap_p22 vdd vss tdc_tap
xtap_n22 n22 tap_n22 vdd vss tdc_tap
xtap_p23 p23 tap_p23 vdd vss tdc_tap
xtap_n23 n23 tap_n23 vdd vss tdc_tap
xtap_p24 p24 tap_p24 vdd vss tdc_tap
xtap_n24 n24 tap_n24 vdd vss tdc_tap
xtap_p25 p25 tap_p25 vdd vss tdc_tap
xtap_n25 n25 tap_n25 vdd vss tdc_tap
xtap_p26 p26 tap_p26 vdd vss tdc_tap
xtap_n26 n26 tap_n26 vdd vss tdc_tap
xtap_p27 p27 tap_p27 vdd vss tdc_tap
xtap_n27 n27 tap_n27 vdd vss tdc_tap
xtap_p28 p28 tap_p28 vdd vss tdc_tap
xtap_n28 n28 tap_n28 vdd vss tdc_tap
xtap_p29 p29 tap_p29 vdd vss tdc_tap
xtap_n29 n29 tap_n29 vdd vss tdc_tap
xtap_p30 p30 tap_p30 vdd vss tdc_tap
xtap_n30 n30 tap_n30 vdd vss tdc_tap
xtap_p31 p31 tap_p31 vdd vss tdc_tap
xtap_n31 n31 tap_n31 vdd vss tdc_tap

* COUNTER CLOCKS
xclka tap_p0 clka vdd vss inv
xclkb tap_p16 clkb vdd vss inv

* LATCHES
* Each strobe leaf runs along one row.
xlatch0 strobe0 p0 n0 arm q0 vdd vss sa_latch
xlatch1 strobe0 p1 n1 arm q1 vdd vss sa_latch
xlatch2 strobe0 p2 n2 arm q2 vdd vss sa_latch
xlatch3 strobe0 p3 n3 arm q3 vdd vss sa_latch
xlatch4 strobe0 p4 n4 arm q4 vdd vss sa_latch
xlatch5 strobe0 p5 n5 arm q5 vdd vss sa_latch
xlatch6 strobe0 p6 n6 arm q6 vdd vss sa_latch
xlatch7 strobe0 p7 n7 arm q7 vdd vss sa_latch
xlatch8 strobe0 p8 n8 arm q8 vdd vss sa_latch
xlatch9 strobe0 p9 n9 arm q9 vdd vss sa_latch
xlatch10 strobe0 p10 n10 arm q10 vdd vss sa_latch
xlatch11 strobe0 p11 n11 arm q11 vdd vss sa_latch
xlatch12 strobe0 p12 n12 arm q12 vdd vss sa_latch
xlatch13 strobe0 p13 n13 arm q13 vdd vss sa_latch
xlatch14 strobe0 p14 n14 arm q14 vdd vss sa_latch
xlatch15 strobe0 p15 n15 arm q15 vdd vss sa_latch
xlatch16 strobe1 p16 n16 arm q16 vdd vss sa_latch
xlatch17 strobe1 p17 n17 arm q17 vdd vss sa_latch
xlatch18 strobe1 p18 n18 arm q18 vdd vss sa_latch
xlatch19 strobe1 p19 n19 arm q19 vdd vss sa_latch
xlatch20 strobe1 p20 n20 arm q20 vdd vss sa_latch
xlatch21 strobe1 p21 n21 arm q21 vdd vss sa_latch
xlatch22 strobe1 p22 n22 arm q22 vdd vss sa_latch
xlatch23 strobe1 p23 n23 arm q23 vdd vss sa_latch
xlatch24 strobe1 p24 n24 arm q24 vdd vss sa_latch
xlatch25 strobe1 p25 n25 arm q25 vdd vss sa_latch
xlatch26 strobe1 p26 n26 arm q26 vdd vss sa_latch
xlatch27 strobe1 p27 n27 arm q27 vdd vss sa_latch
xlatch28 strobe1 p28 n28 arm q28 vdd vss sa_latch
xlatch29 strobe1 p29 n29 arm q29 vdd vss sa_latch
xlatch30 strobe1 p30 n30 arm q30 vdd vss sa_latch
xlatch31 strobe1 p31 n31 arm q31 vdd vss sa_latch

* DUMMY LATCHES
* The latches of the dummy slices at both row ends, held in reset with their inputs on vss.
xdummy_latch0 vss vss vss vss dummy_q0 vdd vss sa_latch
xdummy_latch1 vss vss vss vss dummy_q1 vdd vss sa_latch
xdummy_latch2 vss vss vss vss dummy_q2 vdd vss sa_latch
xdummy_latch3 vss vss vss vss dummy_q3 vdd vss sa_latch
.ends tdc
