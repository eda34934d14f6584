* differential binary capacitor DAC with its SAR bit cells
.include cdac_gates.sp
.include cdac_bitcell.sp
.include cdac_plate.sp
.include cdac_array.sp

.subckt cdac vdd vss vinp vinn vref vcm pd sample_e sample_eb sample_l sample_lb strobe comp done
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 topp topn d7 d6 d5 d4 d3 d2 d1 d0

* decision strobe and sense
Xdv_n done strobe dv_b vdd vss cdac_nand2 wn=1.5u wp=1.5u
Xdv dv_b dv vdd vss cdac_inv wn=3u wp=6u
Xcomp comp comp_b vdd vss cdac_inv wn=0.6u wp=1.2u

* cells cleared while the top plates are reset and in power-down
Xclear_n sample_e pd clear_b vdd vss cdac_nor2
Xclear clear_b clear vdd vss cdac_inv wn=1u wp=2u

* plates switch only when both sampling phases are off
* en_b is taken from sample_eb, which leads the heavily loaded sample_e, so that the plates
* let go of vref and vss before the sampling gates open and no plate moves to its cleared code.
Xpd_b pd pd_b vdd vss cdac_inv
Xlate_n pd_b sample_lb late_or_pd vdd vss cdac_nand2
Xlate_ok sample_l late_or_pd late_ok vdd vss cdac_nor2
Xen_b sample_eb late_ok en_b vdd vss cdac_nand2 wn=4u wp=3u
Xen en_b en vdd vss cdac_inv wn=0.6u wp=1.2u

* power-down ground, four gates behind en_b to keep clear of the reference gates
Xlate1 en_b en_late1 vdd vss cdac_inv
Xlate2 en_late1 en_late2 vdd vss cdac_inv
Xlate3 en_late2 en_late vdd vss cdac_inv
Xpd_gnd pd_b en_late pd_gnd vdd vss cdac_nor2

* bit cells, each cell's trial waits for the cell below to be untouched
Xbit7 vdd vss ptr7 vss dv comp_b clear untouched6 d7 untouched7 cdac_bitcell
Xbit6 vdd vss ptr6 ptr7 dv comp_b clear untouched5 d6 untouched6 cdac_bitcell
Xbit5 vdd vss ptr5 ptr6 dv comp_b clear untouched4 d5 untouched5 cdac_bitcell
Xbit4 vdd vss ptr4 ptr5 dv comp_b clear untouched3 d4 untouched4 cdac_bitcell
Xbit3 vdd vss ptr3 ptr4 dv comp_b clear untouched2 d3 untouched3 cdac_bitcell
Xbit2 vdd vss ptr2 ptr3 dv comp_b clear untouched1 d2 untouched2 cdac_bitcell
Xbit1 vdd vss ptr1 ptr2 dv comp_b clear untouched0 d1 untouched1 cdac_bitcell
Xbit0 vdd vss ptr0 ptr1 dv comp_b clear untouched_flag d0 untouched0 cdac_bitcell
Xflag vdd vss ptr0 dv clear untouched_flag cdac_bitflag

* switches and drivers, P plate to vref on a 1
Xs7 vdd vss bp7 bn7 vinp vinn vref sample_l sample_lb d7 en_b pd_gnd cdac_plate_pair k=128
Xs6 vdd vss bp6 bn6 vinp vinn vref sample_l sample_lb d6 en_b pd_gnd cdac_plate_pair k=64
Xs5 vdd vss bp5 bn5 vinp vinn vref sample_l sample_lb d5 en_b pd_gnd cdac_plate_pair k=32
Xs4 vdd vss bp4 bn4 vinp vinn vref sample_l sample_lb d4 en_b pd_gnd cdac_plate_pair k=16
Xs3 vdd vss bp3 bn3 vinp vinn vref sample_l sample_lb d3 en_b pd_gnd cdac_plate_pair k=8
Xs2 vdd vss bp2 bn2 vinp vinn vref sample_l sample_lb d2 en_b pd_gnd cdac_plate_pair k=4
Xs1 vdd vss bp1 bn1 vinp vinn vref sample_l sample_lb d1 en_b pd_gnd cdac_plate_pair k=2
Xs0 vdd vss bp0 bn0 vinp vinn vref sample_l sample_lb d0 en_b pd_gnd cdac_plate_pair k=1

* dummies, P on vss and N on vref outside sampling
Xsample_pd bpd vinp sample_l sample_lb vref vss cdac_sample_gate k=1
Xgnd_pd bpd en vss cdac_gnd_switch k=1
XMpd_pd bpd pd_gnd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the plate only
Xsample_nd bnd vinn sample_l sample_lb vref vss cdac_sample_gate k=1
Xref_nd bnd vref en en_b vref vss cdac_ref_gate k=1
XMpd_nd bnd pd_gnd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the plate only

* arrays
Xarray_p topp bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd cdac_array
Xarray_n topn bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd cdac_array

* top-plate reset to vcm
XMTP topp sample_e vcm vss sg13_lv_nmos w=60u l=0.13u ng=12 $ about 40 ohm at vcm, ss 1.08 V, a fifth of the sampling time constant
XMTN topn sample_e vcm vss sg13_lv_nmos w=60u l=0.13u ng=12 $ matches XMTP

* vref decoupling
XCref vref vss cap_cmim w=50u l=50u $ 3.8 pF, twice the switched array

* wire loads
XWtp topp vss cparasitic c=40f $ top-plate routing
XWtn topn vss cparasitic c=40f $ top-plate routing
XWref vref vss cparasitic c=60f $ reference bus
XWvcm vcm vss cparasitic c=30f $ vcm bus
XWinp vinp vss cparasitic c=40f $ input bus
XWinn vinn vss cparasitic c=40f $ input bus
XWen en_b vss cparasitic c=20f $ across both arrays
XWdv dv vss cparasitic c=15f $ across the bit cells
XWclr clear vss cparasitic c=15f $ across the bit cells
.ends cdac
