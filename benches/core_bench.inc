.include $ROOT/blocks/core.spice
.include $ROOT/blocks/sense_ring.spice
.include $ROOT/blocks/sense_wires.spice
.include $ROOT/blocks/lap_counter.spice
.include $ROOT/blocks/pulse_former.spice
.include $ROOT/blocks/ref_gate.spice
.include $ROOT/blocks/pulse_select.spice
.include $ROOT/blocks/tdc.spice
.include $ROOT/blocks/tdc_wires.spice
.include $ROOT/blocks/strobe_tree.spice
.include $ROOT/blocks/strobe_done.spice
.include $ROOT/blocks/coarse_counters.spice

* SUPPLIES
* The core has its own supply source, so its current is not mixed with the bench buffers. The clk
* buffer has one too, because the charge that it puts into the core's clk pin belongs to the macro.
vcore vdd_core 0 {vdd}
vclock_supply vdd_clock 0 {vdd}
vbench vdd 0 {vdd}
vground vss 0 0

* CLOCK
vclock clk_source 0 pulse(0 {vdd} 40n 50p 50p 49.95n 100n)
rclock clk_source clk_in 1k
xclock_buf clk clk_in vdd_clock vss sg13g2_buf_2

* CORE
xcore clk arm start mode ref done a0 a1 a2 a3 a4 a5 a6 a7 a8 
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 
+ vdd_core vss core

* INPUT DRIVERS
xarm_buf arm arm_logic vdd vss sg13g2_buf_2
xstart_buf start start_logic vdd vss sg13g2_buf_2
xmode_buf mode mode_logic vdd vss sg13g2_buf_2
xref_buf ref ref_logic vdd vss sg13g2_buf_2

* OUTPUT LOADS

xload_done done_load done vdd vss sg13g2_inv_1
xload_a8 a8_load a8 vdd vss sg13g2_inv_1
xload_a7 a7_load a7 vdd vss sg13g2_inv_1
xload_a6 a6_load a6 vdd vss sg13g2_inv_1
xload_a5 a5_load a5 vdd vss sg13g2_inv_1
xload_a4 a4_load a4 vdd vss sg13g2_inv_1
xload_a3 a3_load a3 vdd vss sg13g2_inv_1
xload_a2 a2_load a2 vdd vss sg13g2_inv_1
xload_a1 a1_load a1 vdd vss sg13g2_inv_1
xload_a0 a0_load a0 vdd vss sg13g2_inv_1
xload_b8 b8_load b8 vdd vss sg13g2_inv_1
xload_b7 b7_load b7 vdd vss sg13g2_inv_1
xload_b6 b6_load b6 vdd vss sg13g2_inv_1
xload_b5 b5_load b5 vdd vss sg13g2_inv_1
xload_b4 b4_load b4 vdd vss sg13g2_inv_1
xload_b3 b3_load b3 vdd vss sg13g2_inv_1
xload_b2 b2_load b2 vdd vss sg13g2_inv_1
xload_b1 b1_load b1 vdd vss sg13g2_inv_1
xload_b0 b0_load b0 vdd vss sg13g2_inv_1
xload_q31 q31_load q31 vdd vss sg13g2_inv_1
xload_q30 q30_load q30 vdd vss sg13g2_inv_1
xload_q29 q29_load q29 vdd vss sg13g2_inv_1
xload_q28 q28_load q28 vdd vss sg13g2_inv_1
xload_q27 q27_load q27 vdd vss sg13g2_inv_1
xload_q26 q26_load q26 vdd vss sg13g2_inv_1
xload_q25 q25_load q25 vdd vss sg13g2_inv_1
xload_q24 q24_load q24 vdd vss sg13g2_inv_1
xload_q23 q23_load q23 vdd vss sg13g2_inv_1
xload_q22 q22_load q22 vdd vss sg13g2_inv_1
xload_q21 q21_load q21 vdd vss sg13g2_inv_1
xload_q20 q20_load q20 vdd vss sg13g2_inv_1
xload_q19 q19_load q19 vdd vss sg13g2_inv_1
xload_q18 q18_load q18 vdd vss sg13g2_inv_1
xload_q17 q17_load q17 vdd vss sg13g2_inv_1
xload_q16 q16_load q16 vdd vss sg13g2_inv_1
xload_q15 q15_load q15 vdd vss sg13g2_inv_1
xload_q14 q14_load q14 vdd vss sg13g2_inv_1
xload_q13 q13_load q13 vdd vss sg13g2_inv_1
xload_q12 q12_load q12 vdd vss sg13g2_inv_1
xload_q11 q11_load q11 vdd vss sg13g2_inv_1
xload_q10 q10_load q10 vdd vss sg13g2_inv_1
xload_q9 q9_load q9 vdd vss sg13g2_inv_1
xload_q8 q8_load q8 vdd vss sg13g2_inv_1
xload_q7 q7_load q7 vdd vss sg13g2_inv_1
xload_q6 q6_load q6 vdd vss sg13g2_inv_1
xload_q5 q5_load q5 vdd vss sg13g2_inv_1
xload_q4 q4_load q4 vdd vss sg13g2_inv_1
xload_q3 q3_load q3 vdd vss sg13g2_inv_1
xload_q2 q2_load q2 vdd vss sg13g2_inv_1
xload_q1 q1_load q1 vdd vss sg13g2_inv_1
xload_q0 q0_load q0 vdd vss sg13g2_inv_1

