.subckt sense_ring start stop ref close vdd vss

* RUN ENABLE
xidle stop ref idle vdd vss nor2
xgate start idle run_n vdd vss nand2
xrun run_n run vdd vss inv

* RING
xstage0 close run node0 vdd vss sense_nand2
xstage1 node0 node1 vdd vss sense_inv
xstage2 node1 node2 vdd vss sense_inv
xstage3 node2 node3 vdd vss sense_inv
xstage4 node3 node4 vdd vss sense_inv
xstage5 node4 node5 vdd vss sense_inv
xstage6 node5 node6 vdd vss sense_inv
xstage7 node6 node7 vdd vss sense_inv
xstage8 node7 node8 vdd vss sense_inv
xstage9 node8 node9 vdd vss sense_inv
xstage10 node9 node10 vdd vss sense_inv
xstage11 node10 node11 vdd vss sense_inv
xstage12 node11 node12 vdd vss sense_inv
xstage13 node12 node13 vdd vss sense_inv
xstage14 node13 close vdd vss sense_inv

* TAP LOADS
* Every node carries one inv input. The one on close is the input inverter of lap_counter, so the
* counter must present exactly one inv on close and nothing more.
xload0 node0 spare0 vdd vss inv
xload1 node1 spare1 vdd vss inv
xload2 node2 spare2 vdd vss inv
xload3 node3 spare3 vdd vss inv
xload4 node4 spare4 vdd vss inv
xload5 node5 spare5 vdd vss inv
xload6 node6 spare6 vdd vss inv
xload7 node7 spare7 vdd vss inv
xload8 node8 spare8 vdd vss inv
xload9 node9 spare9 vdd vss inv
xload10 node10 spare10 vdd vss inv
xload11 node11 spare11 vdd vss inv
xload12 node12 spare12 vdd vss inv
xload13 node13 spare13 vdd vss inv

.ends
