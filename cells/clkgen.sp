* clock input, gated core clock, latch strobe and sampling phases

.subckt clkgen_inv a y vdd vss wn=0.5u wp=1u lengthn=0.13u lengthp=0.13u
XMP y a vdd vdd sg13_lv_pmos w={wp} l={lengthp} ng=1 $ sized by the caller
XMN y a vss vss sg13_lv_nmos w={wn} l={lengthn} ng=1 $ sized by the caller
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small logic
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small logic
XMNA y a mid vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked, twice the unit
XMNB mid b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ stacked, twice the unit
.ends clkgen_nand2

.subckt clkgen_nand3 a b c y vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small logic
XMPB y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small logic
XMPC y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ small logic
XMNA y a mid1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stack of three
XMNB mid1 b mid2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stack of three
XMNC mid2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ stack of three
.ends clkgen_nand3

.subckt clkgen_nor2 a b y vdd vss wn=0.5u wp=2u
XMPA mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ stacked PMOS
XMPB y b mid vdd sg13_lv_pmos w={wp} l=0.13u ng=1 $ stacked PMOS
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ sized by the caller
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 $ sized by the caller
.ends clkgen_nor2

.subckt clkgen vdd vss clk pd sample strobe_en clk_core strobe sample_e sample_eb sample_l sample_lb

* clock input, held in power-down
Xpdb pd pdb vdd vss clkgen_inv
Xcin clk pd clock_b vdd vss clkgen_nor2 wn=1u wp=3u
Xck1 clock_b clock vdd vss clkgen_inv
Xck2 clock clock_late_b vdd vss clkgen_inv

* enable latch, set while the clock is low and reset by pd
Xset clock_late_b pdb set_b vdd vss clkgen_nand2
Xset_i set_b set vdd vss clkgen_inv
Xen_q pd enable_b enable vdd vss clkgen_nor2
Xen_qb set enable enable_b vdd vss clkgen_nor2

* gated core clock, delayed to trail the strobe
Xgate clock enable core_b vdd vss clkgen_nand2
Xcore1 core_b core vdd vss clkgen_inv
Xcore2 core core_late_b vdd vss clkgen_inv wn=1u wp=2u
Xcore core_late_b clk_core vdd vss clkgen_inv wn=2u wp=4u
XWcore clk_core vss cparasitic c=5f $ wire

* strobe_en latch, transparent while the clock is high
Xse_inv strobe_en strobe_en_b vdd vss clkgen_inv
Xse_s strobe_en clock se_set_b vdd vss clkgen_nand2
Xse_r strobe_en_b clock se_reset_b vdd vss clkgen_nand2
Xse_q se_set_b se_qb se_q vdd vss clkgen_nand2
Xse_qb se_reset_b se_q pdb se_qb vdd vss clkgen_nand3

* strobe in the low phase
* Taken from the ungated clock so that it ends about 100 ps ahead of the clk_core
* edge that moves the pointer. A decision then cannot reach the next bit cell.
Xstb clock_b se_q enable strobe_b vdd vss clkgen_nand3
Xstb1 strobe_b strobe vdd vss clkgen_inv wn=2u wp=4u
XWstb strobe vss cparasitic c=5f $ wire

* early sampling phase
* sample_e is also held high in power-down, so the top plates sit at vcm. Floating, they were
* kicked to -0.25 V as the bottom plates went to vss after the supply ramp, and then drew
* vcm current for microseconds through the half-on top-plate switches. sample_eb is the
* complement only while pd is low, and it leads sample_e by two gates.
Xsmp sample pdb sample_nand vdd vss clkgen_nand2
Xse1 sample_nand sample_e1 vdd vss clkgen_inv wn=1u wp=2u
Xse2 sample_e1 sample_eb vdd vss clkgen_inv wn=2u wp=4u
Xse3 sample_nand pdb sample_eb1 vdd vss clkgen_nand2
Xse4 sample_eb1 sample_e2 vdd vss clkgen_inv wn=2u wp=4u
Xse5 sample_e2 sample_e vdd vss clkgen_inv wn=6u wp=12u $ 180 fF of top-plate switch gates
XWse sample_e vss cparasitic c=5f $ wire
XWseb sample_eb vss cparasitic c=5f $ wire

* late sampling phase, about 200 ps behind
Xd1 sample_e1 delay1 vdd vss clkgen_inv wn=0.5u wp=1u lengthn=0.2u lengthp=0.2u
Xd2 delay1 delay2 vdd vss clkgen_inv wn=0.5u wp=1u lengthn=0.2u lengthp=0.2u
Xd5 delay2 late vdd vss clkgen_inv wn=1u wp=2u
Xlate late late_b vdd vss clkgen_inv wn=1u wp=2u
Xl1 late sl1 vdd vss clkgen_inv wn=2u wp=4u
Xl2 sl1 sl2 vdd vss clkgen_inv wn=6u wp=12u
Xl3 sl2 sample_l vdd vss clkgen_inv wn=16u wp=32u
Xlb1 late_b slb1 vdd vss clkgen_inv wn=2u wp=4u
Xlb2 slb1 slb2 vdd vss clkgen_inv wn=6u wp=12u
Xlb3 slb2 sample_lb vdd vss clkgen_inv wn=16u wp=32u
XWsl sample_l vss cparasitic c=20f $ wire
XWslb sample_lb vss cparasitic c=20f $ wire
.ends clkgen
