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
cw_trunk tdc_enable vss 20f

* BRANCHES
* Each branch feeds eight neighbouring cells, and every branch and leaf carries the same wire.
xbranch0 tdc_enable branch_b0 vdd vss tdc_buf
cw_branch0 branch_b0 vss 10f
xbranch1 tdc_enable branch_b1 vdd vss tdc_buf
cw_branch1 branch_b1 vss 10f
xbranch2 tdc_enable branch_b2 vdd vss tdc_buf
cw_branch2 branch_b2 vss 10f
xbranch3 tdc_enable branch_b3 vdd vss tdc_buf
cw_branch3 branch_b3 vss 10f

* LEAVES
xleaf0 branch_b0 en0 vdd vss tdc_leaf
cw_en0 en0 vss 2f
xleaf1 branch_b0 en1 vdd vss tdc_leaf
cw_en1 en1 vss 2f
xleaf2 branch_b0 en2 vdd vss tdc_leaf
cw_en2 en2 vss 2f
xleaf3 branch_b0 en3 vdd vss tdc_leaf
cw_en3 en3 vss 2f
xleaf4 branch_b0 en4 vdd vss tdc_leaf
cw_en4 en4 vss 2f
xleaf5 branch_b0 en5 vdd vss tdc_leaf
cw_en5 en5 vss 2f
xleaf6 branch_b0 en6 vdd vss tdc_leaf
cw_en6 en6 vss 2f
xleaf7 branch_b0 en7 vdd vss tdc_leaf
cw_en7 en7 vss 2f
xleaf8 branch_b1 en8 vdd vss tdc_leaf
cw_en8 en8 vss 2f
xleaf9 branch_b1 en9 vdd vss tdc_leaf
cw_en9 en9 vss 2f
xleaf10 branch_b1 en10 vdd vss tdc_leaf
cw_en10 en10 vss 2f
xleaf11 branch_b1 en11 vdd vss tdc_leaf
cw_en11 en11 vss 2f
xleaf12 branch_b1 en12 vdd vss tdc_leaf
cw_en12 en12 vss 2f
xleaf13 branch_b1 en13 vdd vss tdc_leaf
cw_en13 en13 vss 2f
xleaf14 branch_b1 en14 vdd vss tdc_leaf
cw_en14 en14 vss 2f
xleaf15 branch_b1 en15 vdd vss tdc_leaf
cw_en15 en15 vss 2f
xleaf16 branch_b2 en16 vdd vss tdc_leaf
cw_en16 en16 vss 2f
xleaf17 branch_b2 en17 vdd vss tdc_leaf
cw_en17 en17 vss 2f
xleaf18 branch_b2 en18 vdd vss tdc_leaf
cw_en18 en18 vss 2f
xleaf19 branch_b2 en19 vdd vss tdc_leaf
cw_en19 en19 vss 2f
xleaf20 branch_b2 en20 vdd vss tdc_leaf
cw_en20 en20 vss 2f
xleaf21 branch_b2 en21 vdd vss tdc_leaf
cw_en21 en21 vss 2f
xleaf22 branch_b2 en22 vdd vss tdc_leaf
cw_en22 en22 vss 2f
xleaf23 branch_b2 en23 vdd vss tdc_leaf
cw_en23 en23 vss 2f
xleaf24 branch_b3 en24 vdd vss tdc_leaf
cw_en24 en24 vss 2f
xleaf25 branch_b3 en25 vdd vss tdc_leaf
cw_en25 en25 vss 2f
xleaf26 branch_b3 en26 vdd vss tdc_leaf
cw_en26 en26 vss 2f
xleaf27 branch_b3 en27 vdd vss tdc_leaf
cw_en27 en27 vss 2f
xleaf28 branch_b3 en28 vdd vss tdc_leaf
cw_en28 en28 vss 2f
xleaf29 branch_b3 en29 vdd vss tdc_leaf
cw_en29 en29 vss 2f
xleaf30 branch_b3 en30 vdd vss tdc_leaf
cw_en30 en30 vss 2f
xleaf31 branch_b3 en31 vdd vss tdc_leaf
cw_en31 en31 vss 2f
.ends pulse_select
