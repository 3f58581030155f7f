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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {each pull-up matches sense_inv} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=b}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=y}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.57u w=1.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W times 1.41 and L over 1.41: sense_inv strength and gate area} 40 180 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=y}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=a}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=0.57u w=1.41u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=mid}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=b}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
