v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=rst_n}
C {opin.sym} 400 -120 0 0 {name=p3 lab=q}
C {opin.sym} 400 -80 0 0 {name=p4 lab=qb}
C {iopin.sym} 400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} 400 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one clock inverter, the input is the true phase} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=cn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic width} 440 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=cn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input gate, minimum width} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=m1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=cn}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=qb}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M6 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for an even pass} 440 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=m1}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M7 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {parallel pull-ups, one matches inv} 840 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=m2}
C {lab_pin.sym} 820 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M8 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=rst_n}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=m2}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M9 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two at twice the width} 40 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=l33 lab=m2}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=m1}
C {lab_pin.sym} 20 430 0 1 {name=l35 lab=mx}
C {lab_pin.sym} 20 400 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M10 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l37 lab=mx}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=rst_n}
C {lab_pin.sym} 420 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper, no contention behind a gate} 840 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=m2}
C {lab_pin.sym} 820 430 0 1 {name=l43 lab=mf}
C {lab_pin.sym} 820 400 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum width} 1240 380 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=l45 lab=mf}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 1220 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper gate, minimum width} 40 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l49 lab=m1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=clk}
C {lab_pin.sym} 20 630 0 1 {name=l51 lab=mf}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper gate, minimum width} 440 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=mf}
C {lab_pin.sym} 380 600 0 0 {name=l54 lab=cn}
C {lab_pin.sym} 420 630 0 1 {name=l55 lab=m1}
C {lab_pin.sym} 420 600 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M15 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {slave gate, minimum width} 840 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 1 {name=l57 lab=s1}
C {lab_pin.sym} 780 600 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 820 630 0 1 {name=l59 lab=m2}
C {lab_pin.sym} 820 600 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M16 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos for an even pass} 1240 580 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l61 lab=m2}
C {lab_pin.sym} 1180 600 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 1220 630 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 1220 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M17 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives q directly, twice the nmos} 40 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 20 830 0 1 {name=l67 lab=q}
C {lab_pin.sym} 20 800 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M18 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {minimum logic width} 440 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 1 {name=l69 lab=q}
C {lab_pin.sym} 380 800 0 0 {name=l70 lab=s1}
C {lab_pin.sym} 420 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 420 800 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M19 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives qb directly, parallel pull-ups} 840 780 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l74 lab=q}
C {lab_pin.sym} 820 830 0 1 {name=l75 lab=qb}
C {lab_pin.sym} 820 800 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=M20 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=rst_n}
C {lab_pin.sym} 1220 830 0 1 {name=l79 lab=qb}
C {lab_pin.sym} 1220 800 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M21 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of two at twice the width} 40 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=l81 lab=qb}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=q}
C {lab_pin.sym} 20 1030 0 1 {name=l83 lab=fx}
C {lab_pin.sym} 20 1000 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=M22 l=0.13u w=0.84u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l85 lab=fx}
C {lab_pin.sym} 380 1000 0 0 {name=l86 lab=rst_n}
C {lab_pin.sym} 420 1030 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {keeper gate, minimum width} 840 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 970 0 1 {name=l89 lab=s1}
C {lab_pin.sym} 780 1000 0 0 {name=l90 lab=cn}
C {lab_pin.sym} 820 1030 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 820 1000 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper gate, minimum width} 1240 980 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 1180 1000 0 0 {name=l94 lab=clk}
C {lab_pin.sym} 1220 1030 0 1 {name=l95 lab=s1}
C {lab_pin.sym} 1220 1000 0 1 {name=l96 lab=vdd}