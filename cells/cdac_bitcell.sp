* SAR bit cell and the decided flag under the LSB

* The cell below is untouched (below high) until this cell decides, because that decision
* sets the early trial below. This cell's trial therefore ends when it decides and needs no
* decided flag of its own. A decision of 0 holds set and reset together for a gate delay,
* and the latch is reset dominant.
.subckt cdac_bitcell vdd vss ptr ptr_up dv comp_b clear below d untouched

* trial under the pointer, early trial when the bit above decides
Xset ptr below ptr_up dv d untouched vdd vss cdac_aoi221

* code latch, cleared by a 0 decision or by clear
Xcode ptr dv comp_b clear untouched d vdd vss cdac_aoi311
.ends cdac_bitcell

.subckt cdac_bitflag vdd vss ptr dv clear untouched
Xset ptr dv decided untouched vdd vss cdac_aoi21
Xhold clear untouched decided vdd vss cdac_nor2
.ends cdac_bitflag
