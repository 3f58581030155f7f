.include $ROOT/blocks/sense_ring.spice
.include $ROOT/blocks/lap_counter.spice

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* INPUTS
* Each input passes 1 kOhm and an inverter pair, so the blocks see real edges. arm waits 10 ns
* because the ring settles from the all-low initial state as a wave along its 15 stages.
varm arm_source 0 pwl(0 0 10n 0 10.05n {vdd})
vstart start_source 0 pwl(0 0 12n 0 12.05n {vdd})
rarm arm_source arm_slow 1k
rstart start_source start_slow 1k
xarm1 arm_slow arm_n vdd vss inv
xarm2 arm_n arm vdd vss inv
xstart1 start_slow start_n vdd vss inv
xstart2 start_n start vdd vss inv

* LAUNCH GATING AS IN THE CORE
xlaunch_nand start arm launch_b vdd vss nand2
xlaunch_inv launch_b launch vdd vss inv

* TIME BASE
xring launch stop 0 close vdd vss sense_ring
xlaps close 0 arm stop vdd vss lap_counter
