TDC step of the free-running gated ring over one steady period, for the model

.include $ROOT/benches/tdc_free_run.inc

* STEP
* Trapezoidal rule with an 8 ps bound reads the LSB 0.17 % above a 1 ps gear step at typical and
* 0.37 % above it at fast, 0 C, where 10 ps gave 0.59 % (doc/runs.md, steps of the model's block runs). clka follows p0 and is low after the
* reset. The first period after the enable edge is 0.8 % short, so the run times the period between
* the second and third clka rises and stops once the first two counter stages have counted three.
* Rises are counted from 0.4 ns, after the uic start has settled and before the enable edge.
.options method=trap

.control
set num_threads=1
save v(supply) v(clka) v(count0) v(count1)

stop when v(count0) > 0.6 when v(count1) > 0.6 when time > 1n
tran 8p 20n 0 8p uic
let half = 0.5*v(supply)[0]
meas tran first when v(clka)=$&half rise=2 from=0.4n
meas tran last when v(clka)=$&half rise=3 from=0.4n
let period_ns = (last - first)*1e9
let t_lsb_ps = (last - first)/64*1e12
print period_ns t_lsb_ps
.endc

.end
