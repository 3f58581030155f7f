.include $ROOT/benches/sense_ring_run.inc
.include $ROOT/blocks/pulse_former.spice
.include $ROOT/blocks/pulse_select.spice
.include $ROOT/blocks/strobe_done.spice
.include $ROOT/blocks/ref_gate.spice
.include $ROOT/blocks/tdc_wires.spice

* PULSE AND ENABLE TREE
xpulse launch stop sensepulse vdd vss pulse_former

* The enable tree is the pulse former's load. Its leaves carry only their wire loads, because the
* cells' enable inputs shift both edges of the pulse alike.
xselect arm 0 0 sensepulse tdc_enable
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ vdd vss pulse_select
xwires en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss tdc_wires

* CORE LOADS
* With ref low the reference gate never clocks a one in, so its clk is held low here, and launch sees
* the same nand2 input as in the core. sensepulse carries the core's wire.
cw_sensepulse sensepulse vss 3f
xref_gate 0 launch 0 arm refpulse vdd vss ref_gate

* DONE AS IN THE CORE
* strobe_done is the other load of tdc_enable, and its done ends the model's width run.
xstrobe_done tdc_enable arm strobe done vdd vss strobe_done
