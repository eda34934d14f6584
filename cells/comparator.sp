* comparator with body-trim loop
.include comparator_logic.sp
.include comparator_preamp.sp
.include comparator_latch.sp
.include comparator_trim.sp

* Each pair well (wellp, welln) and its hold node (holdp, holdn) are separate ports, so that
* a bench can break the loop at the cell's edge. Every user joins them.
.subckt comparator vdd vss inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done
+ wellp welln holdp holdn
XPRE vdd vss inp inn vbp wellp welln outp outn comparator_preamp
XLAT vdd vss outp outn strobe comp done comparator_latch
XTRM vdd vss inp inn outp outn vbp vbn pol trim_amp trim_drive pd holdp holdn comparator_trim
.ends comparator
