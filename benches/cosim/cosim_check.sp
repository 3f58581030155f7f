d_cosim check of the conversion wrapper with a fake core

* CLOCK AND LEVELS
vclk clk 0 pulse(0 1.2 10n 10p 10p 50n 100n)
vreset reset 0 pwl(0 1.2 0.5n 1.2 0.55n 0 2n 0 2.05n 1.2)
vhigh high 0 1.2
vlow low 0 0

.model bridge_in adc_bridge in_low=0.4 in_high=0.8 rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=10p t_fall=10p
.model hold_done d_buffer rise_delay=130n fall_delay=10p
.model gate_done d_and rise_delay=10p fall_delay=10p

aclk [reset clk high low] [reset_d clk_d hi lo] bridge_in

* FAKE CORE
* Done rises 130 ns after start and falls with arm. The held state is code 3270
* (count_a 52, count_b 51, cells 0 to 5 flipped).
adelay start_d start_late hold_done
adone [start_late arm_d] done_d gate_done

* LOGIC
.model convert d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/cosim/convert_top.vvp"]
alogic [reset_d clk_d done_d
+ lo lo lo hi hi lo hi lo lo
+ lo lo lo hi hi lo lo hi hi
+ hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo hi lo lo hi lo hi lo hi]
+ [arm_d start_d mode_d ref_d converted_d error_d
+ r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] convert

aout [arm_d start_d mode_d ref_d converted_d error_d
+ r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0]
+ [arm start mode ref converted error
+ b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] bridge_out

.control
set num_threads=1
save arm start mode ref converted error b16 b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
tran 1n 900n

* RESULT
meas tran t_captured when v(converted)=0.6 rise=1
let code = 65536*(b16 gt 0.6) + 32768*(b15 gt 0.6) + 16384*(b14 gt 0.6) + 8192*(b13 gt 0.6)
let code = code + 4096*(b12 gt 0.6) + 2048*(b11 gt 0.6) + 1024*(b10 gt 0.6) + 512*(b9 gt 0.6)
let code = code + 256*(b8 gt 0.6) + 128*(b7 gt 0.6) + 64*(b6 gt 0.6) + 32*(b5 gt 0.6)
let code = code + 16*(b4 gt 0.6) + 8*(b3 gt 0.6) + 4*(b2 gt 0.6) + 2*(b1 gt 0.6) + (b0 gt 0.6)
let last = length(code) - 1
let raw_code = code[last]
let converted = converted[last] gt 0.6
let failed = error[last] gt 0.6
let mode_level = mode[last] gt 0.6
let ref_level = ref[last] gt 0.6

* SEQUENCE
meas tran t_arm when v(arm)=0.6 rise=1
meas tran t_start when v(start)=0.6 rise=1
meas tran t_arm_fall when v(arm)=0.6 fall=1
meas tran t_start_fall when v(start)=0.6 fall=1

echo "raw_code = $&raw_code"
echo "converted = $&converted"
echo "error = $&failed"
echo "mode = $&mode_level"
echo "ref = $&ref_level"
.endc
.end
