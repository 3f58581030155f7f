Supply current of the running sensing ring

* SUPPLY
* The ring has its own sources, so that the load on close is not counted in its current.
vsupply vdd 0 {vdd}
vground vss 0 0
vload_supply vdd_load 0 {vdd}

* INPUTS
vstart start 0 pwl(0 0 1n 0 1.05n {vdd})
vstop stop 0 0
vref ref 0 0

* RING
xring start stop ref close vdd vss sense_ring
xload close close_n vdd_load 0 close_load

.subckt close_load a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
.ends

* CURRENT OVER FOUR LAPS
* The window starts at the second lap, after the start edge has passed the run gates.
.control
set num_threads=1
save v(vdd) v(close) i(vsupply) i(vground)
tran 5p 40n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran first when v(close)=$&half rise=2 td=1n
meas tran last when v(close)=$&half rise=6 td=1n
let drawn = -i(vsupply)
let returned = i(vground)
meas tran drawn_mean avg drawn from=$&first to=$&last
meas tran drawn_max max drawn from=$&first to=$&last
meas tran returned_max max returned from=$&first to=$&last
let average_ua = drawn_mean * 1e6
let vdd_peak = drawn_max * 1e6
let vss_peak = returned_max * 1e6
echo average_ua = $&average_ua
echo vdd_peak_ua = $&vdd_peak
echo vss_peak_ua = $&vss_peak
.endc

.end
