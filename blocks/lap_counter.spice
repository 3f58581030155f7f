.subckt lap_counter close mode arm stop vdd vss

* CLOCK TAP
* close sees one inv input, the same load as every other ring node.
xtap close close_n vdd vss inv
xclock close_n count_clk vdd vss inv

* RIPPLE COUNTER
xbit0 count_clk arm q0 q0_n vdd vss tff
xbit1 q0_n arm q1 q1_n vdd vss tff
xbit2 q1_n arm q2 q2_n vdd vss tff
xbit3 q2_n arm q3 q3_n vdd vss tff
xbit4 q3_n arm q4 q4_n vdd vss tff
xbit5 q4_n arm q5 q5_n vdd vss tff
xbit6 q5_n arm q6 q6_n vdd vss tff

* TERMINAL COUNT
* Decode 15 (fast) or 127 (fine) one close edge ahead, and the retiming flop rises on the 16th or
* 128th edge. Each count is reached by a lone LSB toggle and settles well within a lap.
xlow01 q0 q1 low01_n vdd vss nand2
xlow23 q2 q3 low23_n vdd vss nand2
xlow low01_n low23_n low vdd vss nor2
xhigh45 q4 q5 high45_n vdd vss nand2
xhigh45b high45_n high45 vdd vss inv
xhigh high45 q6 high_n vdd vss nand2
xfine mode high_n high_ok vdd vss nand2
xterminal low high_ok terminal_n vdd vss nand2

* STICKY STOP
* stop holds itself until arm falls, because the dying ring can give one more close edge.
xnext stop_n terminal_n next vdd vss nand2
xstop next count_clk arm stop stop_n vdd vss dffr

* WIRE LOADS
cclose_n close_n vss 1f
ccount_clk count_clk vss 2f
cq0 q0 vss 1f
cq0_n q0_n vss 1f
cq1 q1 vss 1f
cq1_n q1_n vss 1f
cq2 q2 vss 1f
cq2_n q2_n vss 1f
cq3 q3 vss 1f
cq3_n q3_n vss 1f
cq4 q4 vss 1f
cq4_n q4_n vss 1f
cq5 q5 vss 1f
cq5_n q5_n vss 1f
cq6 q6 vss 1f
cq6_n q6_n vss 1f
cnext next vss 1f
cstop stop vss 3f

.ends
