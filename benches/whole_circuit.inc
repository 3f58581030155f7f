.include $ROOT/benches/core_bench.inc

* SEQUENCER AND DECODER
* The controller's reset falls at 0.5 ns and rises at 2 ns, so arm rises on the first clk edge at 40 ns,
* after 40 ns of reset of the core from the uic start (doc/notes/arm_first_edge.md).
vreset reset 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0 2n 0 2.05n {vdd})
aclock_bridge [reset clk_in] [reset_d clk_d] bridge_in
aoutput_bridge [done a8 a7 a6 a5 a4 a3 a2 a1 a0 b8 b7 b6 b5 b4 b3 b2 b1 b0 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [done_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d q31_d q30_d q29_d q28_d q27_d q26_d q25_d q24_d q23_d q22_d q21_d q20_d q19_d q18_d q17_d q16_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d] bridge_in
acontroller [reset_d clk_d done_d a8_d a7_d a6_d a5_d a4_d a3_d a2_d a1_d a0_d
+ b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ q31_d q30_d q29_d q28_d q27_d q26_d q25_d q24_d q23_d q22_d q21_d q20_d q19_d q18_d q17_d q16_d q15_d q14_d q13_d q12_d q11_d q10_d q9_d q8_d q7_d q6_d q5_d q4_d q3_d q2_d q1_d q0_d]
+ [arm_d start_d mode_d ref_d converted_d error_d r16_d r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d] controller
ainput_bridge [arm_d start_d mode_d ref_d converted_d error_d r16_d r15_d r14_d r13_d r12_d r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+ [arm_logic start_logic mode_logic ref_logic converted error r16 r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0] bridge_out
.model bridge_in adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
