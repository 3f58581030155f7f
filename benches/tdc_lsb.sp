TDC step of the free-running gated ring at the run's temperature

.include $ROOT/benches/tdc_free_run.inc

.control
set num_threads=1
save v(supply) v(clka) v(count2)

* STEP
* A 5 ps bound on the step keeps the LSB within 0.4 % of a 1 ps run (architecture, section on
* simulation accuracy). The period is taken over laps 2 and 3, after the start-up lap.
* The fourth clka edge comes at 24.6 ns at the slow corner and 1.08 V, so 40 ns is only a bound.
* Rises are counted from 0.4 ns, after the uic start has settled and before the enable edge.
stop when v(count2) > 0.5 when time > 1n
tran 5p 40n 0 5p uic
let half = 0.5*v(supply)[0]
meas tran first when v(clka)=$&half rise=2 from=0.4n
meas tran last when v(clka)=$&half rise=4 from=0.4n
let period_ns = (last - first)/2*1e9
let t_lsb_ps = (last - first)/2/64*1e12
print period_ns t_lsb_ps
.endc

.end
