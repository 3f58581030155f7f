TDC step of the free-running gated ring over one steady period, for the model

.include $ROOT/benches/tdc_free_run.inc

* STEP
* Trapezoidal rule with a 10 ps bound reads the LSB within 0.3 % of a 1 ps gear step at typical and
* at fast, 0 C (doc/runs.md, steps of the model's block runs). clka is high after reset and falls as
* the ring starts, and the first period after the enable edge is 0.8 % short, so the run times the
* period between the second and third clka falls and stops at the third.
.options method=trap

.control
set num_threads=1
save v(supply) v(clka) v(count0) v(count1)

stop when v(count1) > 0.6 when v(clka) < 0.3 when time > 1n
tran 10p 20n 0 10p uic
let half = 0.5*v(supply)[0]
meas tran first when v(clka)=$&half fall=2
meas tran last when v(clka)=$&half fall=3
let period_ns = (last - first)*1e9
let t_lsb_ps = (last - first)/64*1e12
print period_ns t_lsb_ps
.endc

.end
