v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -20 0 0 {name=p1 lab=a}
C {ipin.sym} -300 20 0 0 {name=p2 lab=b}
C {opin.sym} 300 0 0 0 {name=p3 lab=y}
C {iopin.sym} 300 -200 0 0 {name=p4 lab=vdd}
C {iopin.sym} 300 200 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=M1 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stack of two, so twice the inverter width} 40 -160 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -140 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 -110 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -140 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M2 l=0.13u w=1.68u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 -40 0 0 {name=l6 lab=b}
C {lab_pin.sym} 20 -10 0 1 {name=l7 lab=y}
C {lab_pin.sym} 20 -40 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 80 0 0 {name=M3 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {parallel pull-downs at the inverter width} -60 100 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 50 0 1 {name=l9 lab=y}
C {lab_pin.sym} -120 80 0 0 {name=l10 lab=a}
C {lab_pin.sym} -80 110 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -80 80 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 80 0 0 {name=M4 l=0.13u w=0.42u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l13 lab=y}
C {lab_pin.sym} 80 80 0 0 {name=l14 lab=b}
C {lab_pin.sym} 120 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 80 0 1 {name=l16 lab=vss}
