* preamplifier
.subckt comparator_preamp vdd vss inp inn vbp wellp welln outp outn
XMT tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 100 uA, ten bias units
XMP outp inp tail wellp sg13_lv_pmos w=16u l=0.13u ng=4 $ wide for headroom at 1.08 V and gm for a gain of 3
XMN outn inn tail welln sg13_lv_pmos w=16u l=0.13u ng=4 $ matches the inp device
XRP outp vss vss rhigh w=1u l=3.4u b=0 $ 5 kohm, 0.25 V output level
XRN outn vss vss rhigh w=1u l=3.4u b=0 $ matches the other load
.ends comparator_preamp
