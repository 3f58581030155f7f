.subckt coarse_counters clka clkb arm a0 a1 a2 a3 a4 a5 a6 a7 a8 b0 b1 b2 b3 b4 b5 b6 b7 b8 vdd vss

* COUNTER A
xa0 clka arm a0 a0_n vdd vss tff
xa1 a0_n arm a1 a1_n vdd vss tff
xa2 a1_n arm a2 a2_n vdd vss tff
xa3 a2_n arm a3 a3_n vdd vss tff
xa4 a3_n arm a4 a4_n vdd vss tff
xa5 a4_n arm a5 a5_n vdd vss tff
xa6 a5_n arm a6 a6_n vdd vss tff
xa7 a6_n arm a7 a7_n vdd vss tff
xa8 a7_n arm a8 a8_n vdd vss tff

* COUNTER B
xb0 clkb arm b0 b0_n vdd vss tff
xb1 b0_n arm b1 b1_n vdd vss tff
xb2 b1_n arm b2 b2_n vdd vss tff
xb3 b2_n arm b3 b3_n vdd vss tff
xb4 b3_n arm b4 b4_n vdd vss tff
xb5 b4_n arm b5 b5_n vdd vss tff
xb6 b5_n arm b6 b6_n vdd vss tff
xb7 b6_n arm b7 b7_n vdd vss tff
xb8 b7_n arm b8 b8_n vdd vss tff

* WIRE LOADS
* 2 fF on each bit for the run to the controller, whose input gate the testbench adds.
ca0 a0 vss 2f
ca1 a1 vss 2f
ca2 a2 vss 2f
ca3 a3 vss 2f
ca4 a4 vss 2f
ca5 a5 vss 2f
ca6 a6 vss 2f
ca7 a7 vss 2f
ca8 a8 vss 2f
ca0_n a0_n vss 1f
ca1_n a1_n vss 1f
ca2_n a2_n vss 1f
ca3_n a3_n vss 1f
ca4_n a4_n vss 1f
ca5_n a5_n vss 1f
ca6_n a6_n vss 1f
ca7_n a7_n vss 1f
cb0 b0 vss 2f
cb1 b1 vss 2f
cb2 b2 vss 2f
cb3 b3 vss 2f
cb4 b4 vss 2f
cb5 b5 vss 2f
cb6 b6 vss 2f
cb7 b7 vss 2f
cb8 b8 vss 2f
cb0_n b0_n vss 1f
cb1_n b1_n vss 1f
cb2_n b2_n vss 1f
cb3_n b3_n vss 1f
cb4_n b4_n vss 1f
cb5_n b5_n vss 1f
cb6_n b6_n vss 1f
cb7_n b7_n vss 1f

.ends
