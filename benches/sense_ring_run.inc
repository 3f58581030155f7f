.include $ROOT/blocks/sense_ring.spice
.include $ROOT/blocks/lap_counter.spice
.include $ROOT/blocks/sense_wires.spice

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* INPUTS
* Each input passes 1 kOhm and an inverter pair, so the blocks see real edges. The including deck
* sets arm_at and start_at. A run from uic needs arm_at of 10 ns, because the ring settles from the
* all-low initial state as a wave along its 15 stages; a run from the operating point needs 1 ns.
varm arm_source 0 pwl(0 0 {arm_at} 0 {arm_at + 50p} {vdd})
vstart start_source 0 pwl(0 0 {start_at} 0 {start_at + 50p} {vdd})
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
xsense_wires launch stop close vss sense_wires
