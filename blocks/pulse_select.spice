.subckt pulse_select arm ref refpulse sensepulse tdc_enable
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31
+ vdd vss

* SELECT
xref_inv ref ref_b vdd vss inv
xref_nand ref refpulse ref_term vdd vss nand2
xsense_nand ref_b sensepulse sense_term vdd vss nand2
xmux_nand ref_term sense_term selected vdd vss nand2
xarm_nand arm selected enable_b vdd vss nand2
cw_selected selected vss 1f

* TRUNK DRIVER
xpre_inv enable_b enable_pre vdd vss inv
xpre_leaf enable_pre enable_pre_b vdd vss tdc_leaf
xtrunk0 enable_pre_b tdc_enable vdd vss tdc_buf
xtrunk1 enable_pre_b tdc_enable vdd vss tdc_buf
cw_pre enable_pre_b vss 2f
cw_trunk tdc_enable vss 60f $ 400 um, from the logic column along both strips to the four branch buffers

* BRANCHES
* Each branch feeds eight neighbouring cells from the middle of its quarter row, and every branch
* and leaf carries the same wire. The leaves' wires are with the core's other wires to the tdc block.
xbranch0 tdc_enable branch_b0 vdd vss tdc_buf
cw_branch0 branch_b0 vss 14.3f $ 95 um
xbranch1 tdc_enable branch_b1 vdd vss tdc_buf
cw_branch1 branch_b1 vss 14.3f $ 95 um
xbranch2 tdc_enable branch_b2 vdd vss tdc_buf
cw_branch2 branch_b2 vss 14.3f $ 95 um
xbranch3 tdc_enable branch_b3 vdd vss tdc_buf
cw_branch3 branch_b3 vss 14.3f $ 95 um

* LEAVES
xleaf0 branch_b0 en0 vdd vss tdc_leaf
xleaf1 branch_b0 en1 vdd vss tdc_leaf
xleaf2 branch_b0 en2 vdd vss tdc_leaf
xleaf3 branch_b0 en3 vdd vss tdc_leaf
xleaf4 branch_b0 en4 vdd vss tdc_leaf
xleaf5 branch_b0 en5 vdd vss tdc_leaf
xleaf6 branch_b0 en6 vdd vss tdc_leaf
xleaf7 branch_b0 en7 vdd vss tdc_leaf
xleaf8 branch_b1 en8 vdd vss tdc_leaf
xleaf9 branch_b1 en9 vdd vss tdc_leaf
xleaf10 branch_b1 en10 vdd vss tdc_leaf
xleaf11 branch_b1 en11 vdd vss tdc_leaf
xleaf12 branch_b1 en12 vdd vss tdc_leaf
xleaf13 branch_b1 en13 vdd vss tdc_leaf
xleaf14 branch_b1 en14 vdd vss tdc_leaf
xleaf15 branch_b1 en15 vdd vss tdc_leaf
xleaf16 branch_b2 en16 vdd vss tdc_leaf
xleaf17 branch_b2 en17 vdd vss tdc_leaf
xleaf18 branch_b2 en18 vdd vss tdc_leaf
xleaf19 branch_b2 en19 vdd vss tdc_leaf
xleaf20 branch_b2 en20 vdd vss tdc_leaf
xleaf21 branch_b2 en21 vdd vss tdc_leaf
xleaf22 branch_b2 en22 vdd vss tdc_leaf
xleaf23 branch_b2 en23 vdd vss tdc_leaf
xleaf24 branch_b3 en24 vdd vss tdc_leaf
xleaf25 branch_b3 en25 vdd vss tdc_leaf
xleaf26 branch_b3 en26 vdd vss tdc_leaf
xleaf27 branch_b3 en27 vdd vss tdc_leaf
xleaf28 branch_b3 en28 vdd vss tdc_leaf
xleaf29 branch_b3 en29 vdd vss tdc_leaf
xleaf30 branch_b3 en30 vdd vss tdc_leaf
xleaf31 branch_b3 en31 vdd vss tdc_leaf
.ends pulse_select
