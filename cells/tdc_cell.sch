v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=arm}
C {opin.sym} 400 -140 0 0 {name=p5 lab=outp}
C {opin.sym} 400 -100 0 0 {name=p6 lab=outn}
C {iopin.sym} 400 -60 0 0 {name=p7 lab=vdd}
C {iopin.sym} 400 -20 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 l=0.13u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local enable inverter, turns the header off soon after the footer} -260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos for equal edges} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.13u w=7.68u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {header shared by both rails, since only one rail rises at a time; four times the input pmos} 340 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=hp}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.13u w=3.84u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer shared by both rails; four times the input nmos} 640 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=hn}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=en}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 180 0 0 {name=M5 l=0.13u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {true rail input; sized for an LSB of 60 ps in the drawn block, since a faster ring costs time points in every conversion} -260 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 150 0 1 {name=l17 lab=hp}
C {lab_pin.sym} -320 180 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -280 210 0 1 {name=l19 lab=outp}
C {lab_pin.sym} -280 180 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 180 0 0 {name=M6 l=0.13u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos for equal edges} 40 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 150 0 1 {name=l21 lab=outp}
C {lab_pin.sym} -20 180 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 20 210 0 1 {name=l23 lab=hn}
C {lab_pin.sym} 20 180 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=M7 l=0.13u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {other rail, same as the true rail} 340 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 150 0 1 {name=l25 lab=hp}
C {lab_pin.sym} 280 180 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 320 210 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 320 180 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=M8 l=0.13u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {other rail, same as the true rail} 640 160 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 150 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 580 180 0 0 {name=l30 lab=inn}
C {lab_pin.sym} 620 210 0 1 {name=l31 lab=hn}
C {lab_pin.sym} 620 180 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 360 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, minimum so that it slows the cell by a few percent only} -260 340 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -320 360 0 0 {name=l34 lab=outn}
C {lab_pin.sym} -280 390 0 1 {name=l35 lab=outp}
C {lab_pin.sym} -280 360 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 360 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, minimum} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 330 0 1 {name=l37 lab=outp}
C {lab_pin.sym} -20 360 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 20 390 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 360 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 360 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper, minimum} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 280 360 0 0 {name=l42 lab=outp}
C {lab_pin.sym} 320 390 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 320 360 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 360 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper, minimum} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 330 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 580 360 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 620 390 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 360 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 540 0 0 {name=M13 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset, about three times the keeper nmos, so it flips a keeper left in the other state} -260 520 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 510 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -320 540 0 0 {name=l50 lab=arm}
C {lab_pin.sym} -280 570 0 1 {name=l51 lab=outn}
C {lab_pin.sym} -280 540 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 540 0 0 {name=M14 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy of the reset, keeps both rails at the same load} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 510 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 540 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 20 570 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 20 540 0 1 {name=l56 lab=vdd}
