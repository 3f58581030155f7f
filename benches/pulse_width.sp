Fast-mode pulse width of the time base at the run's temperature

.include $ROOT/blocks/sense_ring.spice
.include $ROOT/blocks/lap_counter.spice
.include $ROOT/blocks/pulse_former.spice
.include $ROOT/blocks/pulse_select.spice

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* INPUTS
* Each input passes 1 kOhm and an inverter pair, so the blocks see real edges. arm waits 10 ns
* because the ring settles from the all-low initial state as a wave along its 15 stages.
varm arm_source 0 pwl(0 0 10n 0 10.05n {vdd})
vstart start_source 0 pwl(0 0 12n 0 12.05n {vdd})
rarm arm_source arm_slow 1k
rstart start_source start_slow 1k
xarm1 arm_slow arm_n vdd vss inv
xarm2 arm_n arm vdd vss inv
xstart1 start_slow start_n vdd vss inv
xstart2 start_n start vdd vss inv

* LAUNCH GATING AS IN THE CORE
xlaunch_nand start arm launch_b vdd vss nand2
xlaunch_inv launch_b launch vdd vss inv

* TIME BASE
xring launch stop 0 close vdd vss sense_ring
xlaps close 0 arm stop vdd vss lap_counter
xpulse launch stop sensepulse vdd vss pulse_former

* The enable tree is the pulse former's load. Its leaves carry only their wire loads, because the
* cells' enable inputs shift both edges of the pulse alike.
xselect arm 0 0 sensepulse tdc_enable
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ vdd vss pulse_select

.control
set num_threads=1
save v(vdd) v(close) v(tdc_enable)

* STEP
* A 10 ps bound on the step gave W = 64.843 ns at typical and 25 C, against 64.770 ns at 5 ps (+0.11 %)
* and 65.109 ns at 20 ps (+0.52 %), so the figure lies within about 0.15 % of a converged step.
tran 10p 100n 0 10p uic
let half = 0.5*v(vdd)[0]
meas tran leading when v(tdc_enable)=$&half rise=1
meas tran trailing when v(tdc_enable)=$&half fall=1
meas tran first when v(close)=$&half rise=2
meas tran last when v(close)=$&half rise=10
let w_ns = (trailing - leading)*1e9
let lap_ns = (last - first)/8*1e9
print w_ns lap_ns
.endc

.end
