Lap time of the drawn sensing ring

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* INPUTS
* start rises once the operating point has settled the open ring; stop and ref stay low.
vstart start 0 pwl(0 0 1n 0 1.05n {vdd})
vstop stop 0 0
vref ref 0 0

* RING
* close carries one inverter input, as the lap counter presents in the core.
xring start stop ref close vdd vss sense_ring
xload close close_n vdd vss close_load

.subckt close_load a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends

.control
set num_threads=1
save v(vdd) v(close)
tran 5p 60n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran first when v(close)=$&half rise=2 td=1n
meas tran last when v(close)=$&half rise=6 td=1n
let lap = (last - first) / 4 * 1e9
echo lap_ns = $&lap
.endc

.end
