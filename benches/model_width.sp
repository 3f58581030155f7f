Fast-mode pulse width, lap and start to done of the time base, for the model

.param arm_at=1n start_at=1.5n
.include $ROOT/benches/time_base.inc

* STEP
* Trapezoidal rule with a 20 ps bound, as in the lap run, which times the same two laps, so the
* offset W - 16 lap carries no difference between the two runs' estimates. The run starts from the
* operating point. Its convergence is in doc/runs.md (steps of the model's block runs).
.options method=trap

.control
set num_threads=1
save v(vdd) v(start) v(close) v(tdc_enable) v(done)

stop when v(done) > 0.9 when time > 5n
tran 20p 150n 0 20p
let half = 0.5*v(vdd)[0]
meas tran launched when v(start)=$&half rise=1
meas tran leading when v(tdc_enable)=$&half rise=1
meas tran trailing when v(tdc_enable)=$&half fall=1
meas tran finished when v(done)=$&half rise=1
meas tran first when v(close)=$&half rise=2
meas tran last when v(close)=$&half rise=4
let w_ns = (trailing - leading)*1e9
let lap_ns = (last - first)/2*1e9
let done_ns = (finished - launched)*1e9
print w_ns lap_ns done_ns
.endc

.end
