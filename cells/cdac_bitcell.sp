* one SAR bit cell: trial, decision and early trial of the next bit

.subckt cdac_bitcell vdd vss ptr ptr_up dv comp_b clear clear_b d d_b

* set: pointer on an undecided cell, or the bit above has just decided
Xtrial ptr decided_b trial_b vdd vss cdac_nand2
Xearly ptr_up dv early_b vdd vss cdac_nand2
Xset trial_b early_b set vdd vss cdac_nand2

* reset: a decision of 0 on this cell, or sampling
Xlow ptr dv comp_b low_b vdd vss cdac_nand3
Xreset low_b clear_b reset vdd vss cdac_nand2

* code latch, reset dominant
Xd_x set d d_hold vdd vss cdac_nor2
Xd_q reset d_hold d vdd vss cdac_nor2
Xd_inv d d_b vdd vss cdac_inv

* decided flag
Xdec_s ptr dv decide_b vdd vss cdac_nand2
Xdec_i decide_b decide vdd vss cdac_inv
Xdec_x decide decided decided_b vdd vss cdac_nor2
Xdec_q clear decided_b decided vdd vss cdac_nor2
.ends cdac_bitcell
