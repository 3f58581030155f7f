.subckt strobe_done tdc_enable arm strobe done vdd vss

* FLAG
* Set by tdc_enable rising, cleared only by arm low, so strobe and done stay low before the pulse.
xset_inv tdc_enable set_b vdd vss inv
xflag_nand set_b flag_b flag vdd vss nand2
xclear_nand arm flag flag_b vdd vss nand2
cw_flag_b flag_b vss 1f

* STROBE
xstrobe_nor flag_b tdc_enable strobe_early vdd vss nor2
xstrobe_d1 strobe_early strobe_d1 vdd vss inv
xstrobe_d2 strobe_d1 strobe_d2 vdd vss inv
xstrobe_d3 strobe_d2 strobe_d3 vdd vss inv
xstrobe_drive strobe_d3 strobe vdd vss tdc_leaf
cw_strobe strobe vss 5f

* DONE DELAY
xdone_d1 strobe_d2 done_d1 vdd vss tdc_slow_inv
xdone_d2 done_d1 done_d2 vdd vss tdc_slow_inv
xdone_d3 done_d2 done_d3 vdd vss tdc_slow_inv
xdone_d4 done_d3 done_d4 vdd vss tdc_slow_inv
xdone_sharp done_d4 done_d5 vdd vss inv
xdone_sharp2 done_d5 done_late vdd vss inv

* DONE
* Gated by the undelayed strobe as well, so done falls at once when arm falls.
xdone_nand strobe_d2 done_late done_b vdd vss nand2
xdone_inv done_b done vdd vss inv
cw_done done vss 2f
.ends strobe_done
