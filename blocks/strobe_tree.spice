.subckt strobe_tree strobe strobe0 strobe1 vdd vss

* TREE
* One leaf for each row of the tdc block, each the strobe of its sixteen latches.
xstrobe_in strobe strobe_b vdd vss tdc_buf
xstrobe_branch0 strobe_b strobe0 vdd vss tdc_buf
xstrobe_branch1 strobe_b strobe1 vdd vss tdc_buf
.ends strobe_tree
