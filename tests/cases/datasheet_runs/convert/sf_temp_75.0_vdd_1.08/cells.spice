* The cells of bench convert
* sense_ring, extracted by Magic
.subckt sense_ring start stop ref close vdd vss
.ends
* tdc, extracted by Magic
.subckt tdc arm vdd vss
.ends
* inv
.subckt inv a y vdd vss
.ends
