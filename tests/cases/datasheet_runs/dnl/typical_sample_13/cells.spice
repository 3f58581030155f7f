* The cells of bench dnl
* tdc, extracted by Magic
.subckt tdc arm vdd vss
.ends
* inv
.subckt inv a y vdd vss
.ends
