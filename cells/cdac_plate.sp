* bottom-plate switches of one bit on both sides, and their drivers

* switches, scaled by the plate weight k in units
* The sampling gate is worst near 0.5 to 0.55 V at ss 1.08 V 0 C, where the NMOS and the PMOS
* are both near threshold and conduct about equally a micron, so both get the same width. Its
* resistance there sets the model's distortion of a near-Nyquist sine, so both are twice the
* width that DC settling alone needs.
.subckt cdac_sample_gate bottom vin on on_b well vss k=1
XMN bottom on vin vss sg13_lv_nmos w={max(1.2u, k*1.2u)} l=0.13u ng={max(1, floor(k/2))} $ 1.2 um a unit
XMP bottom on_b vin well sg13_lv_pmos w={max(1.2u, k*1.2u)} l=0.13u ng={max(1, floor(k/2))} $ 1.2 um a unit
.ends cdac_sample_gate

.subckt cdac_ref_gate bottom vref on on_b well vss k=1
XMN bottom on vref vss sg13_lv_nmos w={max(0.3u, k*0.3u)} l=0.13u ng={max(1, floor(k/8))} $ 0.3 um a unit
XMP bottom on_b vref well sg13_lv_pmos w={max(0.5u, k*0.6u)} l=0.13u ng={max(1, floor(k/8))} $ 0.6 um a unit, settles the MSB in 2.6 ns at ss 1.08 V
.ends cdac_ref_gate

.subckt cdac_gnd_switch bottom on vss k=1
XMN bottom on vss vss sg13_lv_nmos w={max(0.3u, k*0.1u)} l=0.13u ng={max(1, floor(k/16))} $ full gate drive, 0.1 um a unit
.ends cdac_gnd_switch

* One driver pair serves both plates of a bit, because the N plate always holds the
* complement: high puts P on vref and N on vss, low the other way round. Each side
* starts only after the other side's last stage is off, and en_b holds both off while
* sampling and in power-down, when pd_gnd grounds both plates through small switches.
.subckt cdac_plate_pair vdd vss bottomp bottomn vinp vinn vref sample_l sample_lb d en_b pd_gnd k=1
Xd_b d d_b vdd vss cdac_inv wn=0.6u wp=1.2u

* high side: P to vref, N to vss
Xhigh_go d_b en_b low high_go vdd vss cdac_nor3 wn={max(0.4u, k*0.015u)} wp={max(2.4u, k*0.08u)}
Xhigh_b high_go high_b vdd vss cdac_inv wn={max(0.4u, k*0.04u)} wp={max(0.8u, k*0.08u)}
Xhigh high_b high vdd vss cdac_inv wn={max(0.4u, k*0.05u)} wp={max(0.8u, k*0.1u)}

* low side: P to vss, N to vref
Xlow_go d en_b high low_go vdd vss cdac_nor3 wn={max(0.4u, k*0.015u)} wp={max(2.4u, k*0.08u)}
Xlow_b low_go low_b vdd vss cdac_inv wn={max(0.4u, k*0.04u)} wp={max(0.8u, k*0.08u)}
Xlow low_b low vdd vss cdac_inv wn={max(0.4u, k*0.05u)} wp={max(0.8u, k*0.1u)}

* P plate
Xsample_p bottomp vinp sample_l sample_lb vref vss cdac_sample_gate k={k}
Xref_p bottomp vref high high_b vref vss cdac_ref_gate k={k}
Xgnd_p bottomp low vss cdac_gnd_switch k={k}
XMpd_p bottomp pd_gnd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the plate only

* N plate
Xsample_n bottomn vinn sample_l sample_lb vref vss cdac_sample_gate k={k}
Xref_n bottomn vref low low_b vref vss cdac_ref_gate k={k}
Xgnd_n bottomn high vss cdac_gnd_switch k={k}
XMpd_n bottomn pd_gnd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the plate only
.ends cdac_plate_pair
