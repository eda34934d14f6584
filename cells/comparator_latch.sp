* two-stage dynamic latch with held comp and done, reset while strobe is low
.subckt comparator_latch vdd vss outp outn strobe comp done

* clocks
XI1 vdd vss strobe clock_b comparator_latch_driver wp=6u wn=3u $ 60 fF of drawn clock_b
XI2 vdd vss clock_b clock comparator_latch_driver

* isolation, closed through the strobe, open and grounded in reset
XSP ga strobe outp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ 0.25 V input, ample overdrive
XSN gb strobe outn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches
XR3 ga clock_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ a floating ga keeps the last decision into the next strobe
XR4 gb clock_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ matches

* integrating stage, outputs reset to ground
XMT tail clock_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ sets how fast da and db rise against the second stage
XM1 da ga tail vdd sg13_lv_pmos w=3u l=0.2u ng=2 $ area for about 3 mV sigma a device
XM2 db gb tail vdd sg13_lv_pmos w=3u l=0.2u ng=2 $ matches
XR1 da clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
XR2 db clock_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset

* regenerative stage, outputs held at vdd while da and db are low
* XM3 and XM4 must hold qa and qb well above the cross-coupled pair while the tail turns on,
* or the pair regenerates on its own mismatch before da and db arrive (tens of mV at 3 um).
XMS tail2 clock vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ clocked tail
XM5 qa qb tail2 vss sg13_lv_nmos w=4u l=0.2u ng=2 $ regenerates while qa and qb are still high, longer for matching
XM6 qb qa tail2 vss sg13_lv_nmos w=4u l=0.2u ng=2 $ matches
XM7 qa qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ keeps qa and qb off mid-rail, where the NMOS pair alone regenerates slowly
XM8 qb qa vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ matches
XM3 qa da vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ input, lets go of qa as da rises
XM4 qb db vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 $ matches

* buffers, the same load on qa and qb whatever comp holds
XI3 vdd vss qa set comparator_latch_driver
XI4 vdd vss qb clear comparator_latch_driver
XI5 vdd vss set set_b comparator_latch_driver wn=3u $ set_b gates comp and done, strong pull-down
XI6 vdd vss clear clear_b comparator_latch_driver wn=3u $ matches

* comp is driven from either side and held by a weak keeper in reset, so a changed decision
* costs no extra gate as it would in a cross-coupled SR latch
XCP comp set_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ 25 fF of bit-cell gates and wire
XCN comp clear vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XCI vdd vss comp comp_n comparator_inv
XCK comp comp_n vdd vss comparator_latch_keeper
XDP dummy clear_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ mirrors the comp driver on the other side
XDN dummy set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XDI vdd vss dummy dummy_n comparator_inv
XDK dummy dummy_n vdd vss comparator_latch_keeper

* done, one gate after either side, with less drive than comp so that comp leads
XGD vdd vss set_b clear_b done comparator_latch_nand2
.ends comparator_latch

.subckt comparator_latch_driver vdd vss a y wp=3u wn=1.5u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
.ends comparator_latch_driver

.subckt comparator_latch_keeper y a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 $ weak, any driver overrides it
XMN y a vss vss sg13_lv_nmos w=0.15u l=1u ng=1
.ends comparator_latch_keeper

.subckt comparator_latch_nand2 vdd vss a b y
XMPA y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMPB y b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMNA y a mid vss sg13_lv_nmos w=2u l=0.13u ng=1
XMNB mid b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends comparator_latch_nand2
