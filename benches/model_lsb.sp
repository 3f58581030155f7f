TDC step of the free-running gated ring over one steady period, for the model

.include $ROOT/benches/tdc_free_run.inc

.control
set num_threads=1
save v(supply) v(clka) v(count0) v(count1)

* STEP
* The 5 ps bound of tdc_lsb.sp. The run stops at the third clka edge, where the first two counter
* bits are both high, and times the period after the start-up lap.
stop when v(count1) > 0.6 when v(count0) > 0.6 when time > 1n
tran 5p 20n 0 5p uic
let half = 0.5*v(supply)[0]
meas tran first when v(clka)=$&half rise=2
meas tran last when v(clka)=$&half rise=3
let period_ns = (last - first)*1e9
let t_lsb_ps = (last - first)/64*1e12
print period_ns t_lsb_ps
.endc

.end
