* differential binary capacitor DAC with its SAR bit cells
.include cdac_gates.sp
.include cdac_bitcell.sp
.include cdac_plate.sp

.subckt cdac vdd vss vinp vinn vref vcm pd sample_e sample_eb sample_l sample_lb strobe comp done
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 topp topn d7 d6 d5 d4 d3 d2 d1 d0

* decision strobe and sense
Xdv_n done strobe dv_b vdd vss cdac_nand2
Xdv dv_b dv vdd vss cdac_inv wn=1u wp=2u
Xcomp comp comp_b vdd vss cdac_inv wn=0.6u wp=1.2u

* cells cleared while the top plates are reset and in power-down
Xclear_n sample_e pd clear_b vdd vss cdac_nor2
Xclear clear_b clear vdd vss cdac_inv wn=0.6u wp=1.2u

* plates switch only when both sampling phases are off
* The ground enable trails the reference enable by two gates. Otherwise a plate
* whose code is 1 first takes the ground request and loads the trial by a nanosecond.
Xlate_n sample_lb sample_lb_n vdd vss cdac_inv
Xenable_n sample_e sample_l sample_lb_n enable_raw vdd vss cdac_nor3
Xenable_b enable_raw enable_b vdd vss cdac_inv wn=0.6u wp=1.2u
Xenable_ref_n enable_b pd enable_ref_raw vdd vss cdac_nor2
Xenable_ref_b enable_ref_raw enable_ref_b vdd vss cdac_inv wn=0.6u wp=1.2u
Xenable_ref enable_ref_b enable_ref vdd vss cdac_inv wn=1.5u wp=3u
Xpd_b pd pd_b vdd vss cdac_inv
Xenable_gnd enable_ref_b pd_b enable_early vdd vss cdac_nand2
Xenable_d1 enable_early enable_gnd_b vdd vss cdac_inv wn=0.6u wp=1.2u
Xenable enable_gnd_b enable vdd vss cdac_inv wn=1.5u wp=3u

* bit cells
Xbit7 vdd vss ptr7 vss dv comp_b clear clear_b d7 d7_b cdac_bitcell
Xbit6 vdd vss ptr6 ptr7 dv comp_b clear clear_b d6 d6_b cdac_bitcell
Xbit5 vdd vss ptr5 ptr6 dv comp_b clear clear_b d5 d5_b cdac_bitcell
Xbit4 vdd vss ptr4 ptr5 dv comp_b clear clear_b d4 d4_b cdac_bitcell
Xbit3 vdd vss ptr3 ptr4 dv comp_b clear clear_b d3 d3_b cdac_bitcell
Xbit2 vdd vss ptr2 ptr3 dv comp_b clear clear_b d2 d2_b cdac_bitcell
Xbit1 vdd vss ptr1 ptr2 dv comp_b clear clear_b d1 d1_b cdac_bitcell
Xbit0 vdd vss ptr0 ptr1 dv comp_b clear clear_b d0 d0_b cdac_bitcell

* P array, code to vref
Xp7 vdd vss topp vinp vref sample_l sample_lb d7 enable enable_ref cdac_plate k=128
Xp6 vdd vss topp vinp vref sample_l sample_lb d6 enable enable_ref cdac_plate k=64
Xp5 vdd vss topp vinp vref sample_l sample_lb d5 enable enable_ref cdac_plate k=32
Xp4 vdd vss topp vinp vref sample_l sample_lb d4 enable enable_ref cdac_plate k=16
Xp3 vdd vss topp vinp vref sample_l sample_lb d3 enable enable_ref cdac_plate k=8
Xp2 vdd vss topp vinp vref sample_l sample_lb d2 enable enable_ref cdac_plate k=4
Xp1 vdd vss topp vinp vref sample_l sample_lb d1 enable enable_ref cdac_plate k=2
Xp0 vdd vss topp vinp vref sample_l sample_lb d0 enable enable_ref cdac_plate k=1
Xpdummy vdd vss topp vinp vref sample_l sample_lb vss enable enable_ref cdac_plate k=1

* N array, complement to vref
Xn7 vdd vss topn vinn vref sample_l sample_lb d7_b enable enable_ref cdac_plate k=128
Xn6 vdd vss topn vinn vref sample_l sample_lb d6_b enable enable_ref cdac_plate k=64
Xn5 vdd vss topn vinn vref sample_l sample_lb d5_b enable enable_ref cdac_plate k=32
Xn4 vdd vss topn vinn vref sample_l sample_lb d4_b enable enable_ref cdac_plate k=16
Xn3 vdd vss topn vinn vref sample_l sample_lb d3_b enable enable_ref cdac_plate k=8
Xn2 vdd vss topn vinn vref sample_l sample_lb d2_b enable enable_ref cdac_plate k=4
Xn1 vdd vss topn vinn vref sample_l sample_lb d1_b enable enable_ref cdac_plate k=2
Xn0 vdd vss topn vinn vref sample_l sample_lb d0_b enable enable_ref cdac_plate k=1
Xndummy vdd vss topn vinn vref sample_l sample_lb vdd enable enable_ref cdac_plate k=1

* top-plate reset to vcm
XMTP topp sample_e vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 $ about 100 ohm at vcm, ss 1.08 V
XMTN topn sample_e vcm vss sg13_lv_nmos w=20u l=0.13u ng=4 $ about 100 ohm at vcm, ss 1.08 V

* vref decoupling
XCref vref vss cap_cmim w=50u l=50u $ 3.8 pF, twice the switched array

* wire loads
XWtp topp vss cparasitic c=40f $ top-plate routing
XWtn topn vss cparasitic c=40f $ top-plate routing
XWref vref vss cparasitic c=60f $ reference bus
XWvcm vcm vss cparasitic c=30f $ vcm bus
XWinp vinp vss cparasitic c=40f $ input bus
XWinn vinn vss cparasitic c=40f $ input bus
XWen enable vss cparasitic c=20f $ across both arrays
XWenr enable_ref vss cparasitic c=20f $ across both arrays
XWdv dv vss cparasitic c=15f $ across the bit cells
XWclr clear vss cparasitic c=15f $ across the bit cells
.ends cdac
