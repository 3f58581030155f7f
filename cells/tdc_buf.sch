v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=a}
C {opin.sym} 400 -260 0 0 {name=p2 lab=y}
C {iopin.sym} 400 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} 400 -180 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M1 l=0.13u w=6.72u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives eight leaves and their wire at fan-out 3.5} -260 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} -280 30 0 1 {name=l3 lab=y}
C {lab_pin.sym} -280 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=3.36u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half the pmos for equal edges} 40 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=vss}
