.subckt ref_gate clk start ref arm refpulse vdd vss

* LAUNCH
xwant start ref want_n vdd vss nand2
xwantb want_n want vdd vss inv

* ONE CLOCK PERIOD
xfirst want clk arm first first_n vdd vss dffr
xsecond first clk arm second second_n vdd vss dffr

* PULSE
* arm cuts both inputs, because the reset drops second before first_n rises and would leave a glitch.
* open_n takes the NOR input next to the output, which evens the two edges to about 10 ps at tt.
xopen first arm open_n vdd vss nand2
xcut second_n arm cut vdd vss nand2
xpulse cut open_n refpulse vdd vss nor2

* WIRE LOADS
cwant want vss 1f
cfirst first vss 1f
csecond_n second_n vss 1f
copen_n open_n vss 1f
ccut cut vss 1f
crefpulse refpulse vss 2f

.ends
