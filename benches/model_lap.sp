Lap time of the sensing ring over its first laps at the run's temperature

.include $ROOT/benches/sense_ring_run.inc

.control
set num_threads=1
save v(vdd) v(close) v(xlaps.q2)

* STEP
* A 10 ps bound on the step, the step of the width run, so the two runs time a lap alike. The run
* stops at the fourth close edge, where the lap counter's third bit rises.
stop when v(xlaps.q2) > 0.6 when time > 13n
tran 10p 120n 0 10p uic
let half = 0.5*v(vdd)[0]
meas tran first when v(close)=$&half rise=2
meas tran last when v(close)=$&half rise=4
let lap_ns = (last - first)/2*1e9
print lap_ns
.endc

.end
