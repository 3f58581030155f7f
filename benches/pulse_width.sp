Fast-mode pulse width of the time base at the run's temperature

.param arm_at=10n start_at=12n
.include $ROOT/benches/time_base.inc

.control
set num_threads=1
save v(vdd) v(close) v(tdc_enable) v(done)

* STEP
* A 10 ps bound on the step gave W = 64.843 ns at typical and 25 C, against 64.770 ns at 5 ps (+0.11 %)
* and 65.109 ns at 20 ps (+0.52 %), so the figure lies within about 0.15 % of a converged step.
* The run stops when done rises after the pulse. At the slow corner and 1.08 V the pulse ends at
* 114 ns, so 200 ns is only a bound.
stop when v(done) > 0.9 when time > 20n
tran 10p 200n 0 10p uic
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
