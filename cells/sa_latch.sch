v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inp}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=inn}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=arm}
C {opin.sym} 400 -140 0 0 {name=p5 lab=q}
C {iopin.sym} 400 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} 400 -60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M1 l=0.13u w=1.68u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail, twice the input pair} -260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair, small to load the ring rails little} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input pair} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=x2}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regenerative pair} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=x1}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 180 0 0 {name=M5 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {regenerative pair} -260 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 150 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -320 180 0 0 {name=l18 lab=outn}
C {lab_pin.sym} -280 210 0 1 {name=l19 lab=x2}
C {lab_pin.sym} -280 180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regenerative pair} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 180 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 20 210 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 20 180 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=M7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {regenerative pair} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 150 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 180 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 320 210 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 320 180 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 180 0 0 {name=M8 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge while clk is low} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 150 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 580 180 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 620 210 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 620 180 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 360 0 0 {name=M9 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge} -260 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -320 360 0 0 {name=l34 lab=clk}
C {lab_pin.sym} -280 390 0 1 {name=l35 lab=outp}
C {lab_pin.sym} -280 360 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 360 0 0 {name=M10 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of the inner node, avoids memory} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 360 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 20 390 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 20 360 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=M11 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge of the inner node} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 360 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 320 390 0 1 {name=l43 lab=x2}
C {lab_pin.sym} 320 360 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 360 0 0 {name=M12 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {set side of the output latch, a nand2} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 580 360 0 0 {name=l46 lab=outn}
C {lab_pin.sym} 620 390 0 1 {name=l47 lab=q}
C {lab_pin.sym} 620 360 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 540 0 0 {name=M13 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as in nand2} -260 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 510 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -320 540 0 0 {name=l50 lab=qb}
C {lab_pin.sym} -280 570 0 1 {name=l51 lab=q}
C {lab_pin.sym} -280 540 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=M14 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two at twice the inverter width} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 0 1 {name=l53 lab=q}
C {lab_pin.sym} -20 540 0 0 {name=l54 lab=outn}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=m1}
C {lab_pin.sym} 20 540 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 540 0 0 {name=M15 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two} 340 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 510 0 1 {name=l57 lab=m1}
C {lab_pin.sym} 280 540 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 320 570 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 320 540 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 540 0 0 {name=M16 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset side, a nand3 with arm, so arm low clears q} 640 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 510 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 540 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 620 570 0 1 {name=l63 lab=qb}
C {lab_pin.sym} 620 540 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 720 0 0 {name=M17 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the other pull-ups} -260 700 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 690 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -320 720 0 0 {name=l66 lab=q}
C {lab_pin.sym} -280 750 0 1 {name=l67 lab=qb}
C {lab_pin.sym} -280 720 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M18 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the other pull-ups} 40 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 690 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 720 0 0 {name=l70 lab=arm}
C {lab_pin.sym} 20 750 0 1 {name=l71 lab=qb}
C {lab_pin.sym} 20 720 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 720 0 0 {name=M19 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three at three times the inverter width} 340 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 690 0 1 {name=l73 lab=qb}
C {lab_pin.sym} 280 720 0 0 {name=l74 lab=outp}
C {lab_pin.sym} 320 750 0 1 {name=l75 lab=m2}
C {lab_pin.sym} 320 720 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 720 0 0 {name=M20 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three} 640 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 690 0 1 {name=l77 lab=m2}
C {lab_pin.sym} 580 720 0 0 {name=l78 lab=q}
C {lab_pin.sym} 620 750 0 1 {name=l79 lab=m3}
C {lab_pin.sym} 620 720 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 900 0 0 {name=M21 l=0.13u w=1.26u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three} -260 880 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 870 0 1 {name=l81 lab=m3}
C {lab_pin.sym} -320 900 0 0 {name=l82 lab=arm}
C {lab_pin.sym} -280 930 0 1 {name=l83 lab=vss}
C {lab_pin.sym} -280 900 0 1 {name=l84 lab=vss}
