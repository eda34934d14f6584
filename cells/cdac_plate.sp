* one bottom plate: capacitor, sampling gate, reference gate and ground switch

* switches, scaled by the plate weight k in units
.subckt cdac_sample_gate bottom vin on on_b well vss k=1
XMN bottom on vin vss sg13_lv_nmos w={max(0.3u, k*0.2u)} l=0.13u ng={max(1, floor(k/8))} $ 0.2 um a unit
XMP bottom on_b vin well sg13_lv_pmos w={max(0.5u, k*0.4u)} l=0.13u ng={max(1, floor(k/8))} $ 0.4 um a unit
.ends cdac_sample_gate

.subckt cdac_ref_gate bottom vref on on_b well vss k=1
XMN bottom on vref vss sg13_lv_nmos w={max(0.3u, k*0.3u)} l=0.13u ng={max(1, floor(k/8))} $ 0.3 um a unit
XMP bottom on_b vref well sg13_lv_pmos w={max(0.5u, k*0.6u)} l=0.13u ng={max(1, floor(k/8))} $ 0.6 um a unit, settles the MSB in 2.6 ns at ss 1.08 V
.ends cdac_ref_gate

.subckt cdac_gnd_switch bottom on vss k=1
XMN bottom on vss vss sg13_lv_nmos w={max(0.3u, k*0.1u)} l=0.13u ng={max(1, floor(k/16))} $ full gate drive, 0.1 um a unit
.ends cdac_gnd_switch

.subckt cdac_plate vdd vss top vin vref sample_l sample_lb select enable enable_ref k=1
XC top bottom cap_cmim w=2.24u l=2.24u m={k} $ 7.9 fF unit with its fringe

Xsample bottom vin sample_l sample_lb vref vss cdac_sample_gate k={k}
Xref bottom vref ref_on ref_on_b vref vss cdac_ref_gate k={k}
Xgnd bottom gnd_on vss cdac_gnd_switch k={k}

* requests
Xref_req select enable_ref ref_req_b vdd vss cdac_nand2
Xgnd_req ref_req_b enable gnd_req_b vdd vss cdac_nand2

* non-overlapping drive, each side held off until the other is off
Xref_nor ref_req_b gnd_on ref_go vdd vss cdac_nor2
Xref_d1 ref_go ref_on_b vdd vss cdac_inv wn={max(0.4u, k*0.045u)} wp={max(0.8u, k*0.09u)}
Xref_d2 ref_on_b ref_on vdd vss cdac_inv wn={max(0.4u, k*0.045u)} wp={max(0.8u, k*0.09u)}
Xgnd_nor gnd_req_b ref_on gnd_go vdd vss cdac_nor2
Xgnd_d1 gnd_go gnd_go_b vdd vss cdac_inv
Xgnd_d2 gnd_go_b gnd_on vdd vss cdac_inv wn={max(0.4u, k*0.03u)} wp={max(0.8u, k*0.06u)}
.ends cdac_plate
