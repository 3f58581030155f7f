v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=b}
C {opin.sym} 400 -120 0 0 {name=p3 lab=y}
C {iopin.sym} 400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} 400 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos width} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=an}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic width} 440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=an}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos width} 840 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=b}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=bn}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic width} 1240 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=bn}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=b}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M5 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of two, twice the inv pmos} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=an}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=pu1}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=pu1}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=b}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=y}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M7 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=a}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=pu2}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=pu2}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=bn}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=y}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two, twice the inv nmos} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=y}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=a}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=pd1}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M10 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=pd1}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=b}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M11 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=y}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=an}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=pd2}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M12 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=pd2}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=bn}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=vss}
