Lap time and fast-mode pulse width of the sensing ring over temperature

.include $ROOT/blocks/sense_ring.spice
.include $ROOT/blocks/lap_counter.spice
.include $ROOT/blocks/pulse_former.spice
.options method=gear reltol=1e-4

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* INPUTS
* Each input passes 1 kOhm and an inverter pair, so the blocks see real edges. arm waits 10 ns
* because the ring settles from the all-low initial state as a wave along its 15 stages.
varm arm_source 0 pwl(0 0 10n 0 10.05n {vdd})
vstart start_source 0 pwl(0 0 12n 0 12.05n {vdd})
vmode mode_source 0 0
vref ref 0 0
rarm arm_source arm_slow 1k
rstart start_source start_slow 1k
rmode mode_source mode_slow 1k
xarm1 arm_slow arm_n vdd vss inv
xarm2 arm_n arm vdd vss inv
xstart1 start_slow start_n vdd vss inv
xstart2 start_n start vdd vss inv
xmode1 mode_slow mode_n vdd vss inv
xmode2 mode_n mode vdd vss inv

* TIME BASE
xring start stop ref close vdd vss sense_ring
xlaps close mode arm stop vdd vss lap_counter
xpulse start stop pulse vdd vss pulse_former

.control
set num_threads=1
save v(vdd) v(start) v(close) v(stop) v(pulse)

* The run is long enough for the slow corner at 100 C, and the quiet tail costs little.
foreach temp 0 25 50 75 100
  option temp=$temp
  tran 20p 180n uic
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  meas tran first when v(close)=$&half rise=1 td=11n
  meas tran last when v(close)=$&half rise=16 td=11n
  meas tran leading when v(pulse)=$&half rise=1 td=11n
  meas tran trailing when v(pulse)=$&half fall=1 td=11n
  let lap = (last - first) / 15 * 1e9
  let width = (trailing - leading) * 1e9
  echo lap_ns_t$temp = $&lap
  echo w_fast_ns_t$temp = $&width
  set lap_t$temp = $&lap
end

let tempco = ($lap_t100 - $lap_t0) / $lap_t25
echo lap_tempco_pct = $&tempco
.endc

.end
