Whole-circuit fast conversion driven by the bench, for the step convergence run

.include $ROOT/benches/core_bench.inc

* CONTROL
* arm rises at 2 ns and start at 5 ns as the sequencer would drive them, but without its idle clk
* cycles, so a fine fixed step costs only the conversion. The run ends at done, where the core
* outputs are static, and the script decodes them as the controller does.
varm arm_logic 0 pwl(0 0 2n 0 2.05n {vdd})
vstart start_logic 0 pwl(0 0 5n 0 5.05n {vdd})
vmode mode_logic 0 0
vref ref_logic 0 0

.control
set num_threads=1
save v(vdd) v(start) v(done) v(xcore.close) v(xcore.clka)
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 b0 b1 b2 b3 b4 b5 b6 b7 b8
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31

* STEP
* The truncation-controlled step of the function runs; the convergence script replaces this line.
stop when v(done) > 0.9
tran 1n 400n 0 5n uic

let half = 0.5*v(vdd)[0]
meas tran t_start when v(start)=$&half rise=1 from=3n
meas tran t_done when v(done)=$&half rise=1 from=t_start
meas tran close_first when v(xcore.close)=$&half rise=2 from=t_start
meas tran close_last when v(xcore.close)=$&half rise=10 from=t_start
meas tran clka_first when v(xcore.clka)=$&half rise=2 from=t_start
meas tran clka_last when v(xcore.clka)=$&half rise=12 from=t_start
let t_conv_ns = (t_done - t_start)*1e9
let lap_ns = (close_last - close_first)/8*1e9
let t_lsb_ps = (clka_last - clka_first)/10/64*1e12

* CORE OUTPUTS
let last = length(time) - 1
let count_a = 0
let count_b = 0
foreach bit 0 1 2 3 4 5 6 7 8
  let count_a = count_a + 2^$bit*(v(a$bit)[last] gt half)
  let count_b = count_b + 2^$bit*(v(b$bit)[last] gt half)
end
let phase = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let phase = phase + 2^$bit*(v(q$bit)[last] gt half)
end
print t_conv_ns lap_ns t_lsb_ps count_a count_b phase
.endc
.end
