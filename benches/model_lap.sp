Lap time of the sensing ring over its first laps at the run's temperature

.param arm_at=1n start_at=1.5n
.include $ROOT/benches/sense_ring_run.inc

* STEP
* Trapezoidal rule with a 20 ps bound, the step of the width run, so the two runs time a lap alike.
* At typical it reads the lap 0.12 % above a 2.5 ps gear step (doc/runs.md, steps of the model's
* block runs). The run starts from the operating point and stops at the fourth close edge, where
* the lap counter's third bit rises.
.options method=trap

.control
set num_threads=1
save v(vdd) v(close) v(xlaps.q2)

stop when v(xlaps.q2) > 0.6 when time > 5n
tran 20p 60n 0 20p
let half = 0.5*v(vdd)[0]
meas tran first when v(close)=$&half rise=2
meas tran last when v(close)=$&half rise=4
let lap_ns = (last - first)/2*1e9
print lap_ns
.endc

.end
