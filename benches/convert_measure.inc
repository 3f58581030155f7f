.save v(vdd) v(start) v(done) v(xcore.tdc_enable) v(xcore.close) v(xcore.clka) v(converted) v(error) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(r8) v(r9) v(r10) v(r11) v(r12) v(r13) v(r14) v(r15) v(r16) 

.control
set num_threads=1

* SCALE ERROR OF THE STEP
* This truncation-controlled step is for function runs. Against a 2.5 ps gear step (make convergence,
* drawn blocks extracted) it reads codes 2.1 to 3.0 % low at typical and slow, and times about 3 %
* long. The error is not uniform in temperature: code / code25 reads 1.0 C low at 0 C (typical) and
* 3.3 C high at 100 C (slow), mostly from the TDC LSB, which reads 5 to 7 % long.

* XSPICE would cut trtol to 1 for the whole circuit, which triples the time points of the rings, so the
* SPICE default is kept. The run starts from uic, because arm is low from t = 0 and resets every state.
set xtrtol=7

* The run stops at the capture, where the controller raises converted or error. The stop level is above
* half the highest supply (0.66 V at 1.32 V), so the last point reads the flag as high wherever it lands
* on the bridge's edge. 3 us holds the slowest fine conversion and its capture. The 5 ns bound on the
* step only acts while the rings are stopped, and halves the time points of the idle cycles.
stop when v(converted) > 0.9
stop when v(error) > 0.9
tran 1n 3u 0 5n uic
let half = 0.5*v(vdd)[0]

* EDGES
* The supply step of the uic start lifts start above half the supply for an instant at some corners,
* so every edge is looked for after 10 ns, long before arm rises on the first clk edge at 40 ns.
meas tran t_start when v(start)=$&half rise=1 from=10n
meas tran t_done when v(done)=$&half rise=1 from=t_start
let t_conv_ns = (t_done - t_start)*1e9

* START TO CAPTURE
meas tran t_capture when v(converted)=$&half rise=1 from=t_start
let t_capture_ns = (t_capture - t_start)*1e9

* LAP AND LSB IN THE CIRCUIT
* Eight laps of the sensing ring and ten periods of the TDC ring, both away from the start-up edge.
* The sensing ring stays off in a reference conversion, so its lap reads 0 there.
let close_first = 0
let close_last = 0
meas tran close_first when v(xcore.close)=$&half rise=2 from=t_start
meas tran close_last when v(xcore.close)=$&half rise=10 from=t_start
meas tran clka_first when v(xcore.clka)=$&half rise=2 from=t_start
meas tran clka_last when v(xcore.clka)=$&half rise=12 from=t_start
let lap_ns = (close_last - close_first)/8*1e9
let t_lsb_ps = (clka_last - clka_first)/10/64*1e12

* done must be low when start rises and stay low until the pulse into the TDC has ended.
meas tran done_at_start find v(done) when v(start)=$&half rise=1 from=10n
meas tran t_pulse_end when v(xcore.tdc_enable)=$&half fall=1 from=t_start
let done_in_order = (done_at_start lt half) and (t_done gt t_pulse_end)
let last = length(time) - 1
let converted = (v(converted)[last] gt half) and done_in_order
let raw_code = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let raw_code = raw_code + 2^$bit*(v(r$bit)[last] gt half)
end
print converted raw_code t_conv_ns t_capture_ns lap_ns t_lsb_ps done_in_order
.endc
.end
