.subckt pulse_former start stop pulse vdd vss
xpulse start stop pulse vdd vss xor2
cpulse pulse vss 2f
.ends
