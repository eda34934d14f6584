* comparator with body-trim loop

* logic
.subckt comparator_inv vdd vss a y
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ 2x the NMOS for balanced edges
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
.ends comparator_inv

.subckt comparator_nand2 vdd vss a b y
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the inverter
XMPB y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 $ as the inverter
XMNA y a mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, 2x
XMNB mid b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 $ stacked, 2x
.ends comparator_nand2

.subckt comparator_nor2 vdd vss a b y
XMPA mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stacked, 2x
XMPB y b mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 $ stacked, 2x
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
.ends comparator_nor2

.subckt comparator_nor3 vdd vss a b c y
XMPA m1 a vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stacked, 3x
XMPB m2 b m1 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stacked, 3x
XMPC y c m2 vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 $ stacked, 3x
XMNA y a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMNB y b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMNC y c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
.ends comparator_nor3

* preamplifier
.subckt comparator_preamp vdd vss inp inn vbp wellp welln outp outn
XMT tail vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ 100 uA, ten bias units
XMP outp inp tail wellp sg13_lv_pmos w=16u l=0.13u ng=4 $ wide for headroom at 1.08 V and gm for a gain of 3
XMN outn inn tail welln sg13_lv_pmos w=16u l=0.13u ng=4 $ matches the inp device
XRP outp vss vss rhigh w=1u l=3.4u b=0 $ 5 kohm, 0.25 V output level
XRN outn vss vss rhigh w=1u l=3.4u b=0 $ matches the other load
XW1 tail vss cparasitic c=5f
XW2 outp vss cparasitic c=3f
XW3 outn vss cparasitic c=3f
.ends comparator_preamp

* latch, reset low while strobe is low
.subckt comparator_latch vdd vss outp outn strobe comp done
XI1 vdd vss strobe strobeb comparator_inv

* isolation
XSP inp_latch strobeb outp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ passes 0.3 V, opens for the whole strobe
XSN inn_latch strobeb outn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches

* regeneration
XMT tail strobeb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ clocked tail
XM1 xa inp_latch tail vdd sg13_lv_pmos w=2u l=0.26u ng=1 $ 3 mV sigma a device, lower overdrive than minimum length
XM2 xb inn_latch tail vdd sg13_lv_pmos w=2u l=0.26u ng=1 $ matches
XM3 qa qb xa vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ cross-coupled pull-up
XM4 qb qa xb vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ cross-coupled pull-up
XM5 qa qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cross-coupled pull-down
XM6 qb qa vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ cross-coupled pull-down
XR1 qa strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
XR2 qb strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
XR3 xa strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
XR4 xb strobeb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ reset
XW1 qa vss cparasitic c=1f
XW2 qb vss cparasitic c=1f

* SR latch and outputs
XI2 vdd vss qa qab comparator_inv
XI3 vdd vss qb qbb comparator_inv
XG1 vdd vss qab held_b held comparator_nand2
XG2 vdd vss qbb held held_b comparator_nand2
XG3 vdd vss qab qbb resolved comparator_nand2
XI5 vdd vss resolved done_b comparator_inv
XBC comp held_b vdd vss comparator_buffer
XBD done done_b vdd vss comparator_buffer
.ends comparator_latch

.subckt comparator_buffer y a vdd vss
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives 10 fF of bit-cell inputs and wire
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives 10 fF of bit-cell inputs and wire
.ends comparator_buffer

* averagers, error amplifier, output stages and floor clamp
.subckt comparator_trim vdd vss inp inn outp outn vbp vbn pol trim_amp trim_drive pd wellp welln

* controls
XC1 vdd vss pol polb comparator_inv
XC2 vdd vss trim_amp trim_amp_b comparator_inv
XC3 vdd vss trim_drive trim_drive_b comparator_inv
XC4 vdd vss trim_amp_b pd ea comparator_nor2
XC5 vdd vss ea eab comparator_inv
XC6 vdd vss trim_drive_b polb pd enp comparator_nor3
XC7 vdd vss trim_drive_b pol pd enn comparator_nor3
XC8 vdd vss enp enpb comparator_inv
XC9 vdd vss enn ennb comparator_inv
* Both wells stay at vdd from power-down until the trim starts, so a well that was still
* charging when pd fell cannot unbalance detect. released is set by trim_drive and cleared by pd.
XC12 vdd vss pd released_b released comparator_nor2
XC13 vdd vss trim_drive released released_b comparator_nor2
XC10 vdd vss pd polb released_b hbp comparator_nor3
XC11 vdd vss pd pol released_b hbn comparator_nor3

* averagers
XSAP outp ea sap vss sg13_lv_nmos w=1u l=0.13u ng=1 $ connects only during trim
XSAN outn ea san vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches
XRAP sap avp vss rhigh w=0.5u l=30u b=0 $ 89 kohm with 1 pF gives 89 ns
XRAN san avn vss rhigh w=0.5u l=30u b=0 $ matches
XCAP avp vss cap_cmim w=25.8u l=25.8u $ 1 pF
XCAN avn vss cap_cmim w=25.8u l=25.8u $ 1 pF

* polarity multiplexers
XMA1 ea_a pol avn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no DC current
XMA2 ea_a polb avp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no DC current
XMB1 ea_b pol avp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no DC current
XMB2 ea_b polb avn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no DC current

* bias gating
XSB1 vbpe eab vbp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ passes vbp during trim
XSB2 vbpe ea vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ turns every gated source off

* first stage
XT tail vbpe vdd vdd sg13_lv_pmos w=2u l=1u ng=1 $ 10 uA, one unit
XPA da ea_a tail vdd sg13_lv_pmos w=4u l=1u ng=1 $ 1.1 mV sigma a device
XPB g1 ea_b tail vdd sg13_lv_pmos w=4u l=1u ng=1 $ matches
XNA da da vss vss sg13_lv_nmos w=8u l=4u ng=1 $ long for gain, wide for a low da that puts the output stages in weak inversion
XNB g1 da vss vss sg13_lv_nmos w=8u l=4u ng=1 $ matches
XW1 g1 vss cparasitic c=3f

* load bias from a replica of the output transistor, so the stages balance at g1 = da
XMB3 vbp2 vbp2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ half a load
XMB4 vbp2 da vss vss sg13_lv_nmos w=0.15u l=10u ng=1 $ copy of the output transistors

* floor reference, the pair's common source less 0.33 V
XRT csr vbpe vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ 20 uA, two units
XRP vss inp csr vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ one twentieth of a pair device
XRN vss inn csr vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ one twentieth of a pair device
XRF csr floor vss rhigh w=1u l=25u b=0 $ 0.33 V at 9 uA
XRS floor vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 $ one unit sink
XFS vfg vbpe vdd vdd sg13_lv_pmos w=0.4u l=2u ng=1 $ 1 uA into the replica follower
XFR vfg vfg floor vss sg13_lv_nmos w=1u l=0.5u ng=1 $ replica of the clamp followers

* output stages
XP2P wellp gpp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ twice the replica, so the well rests at vdd with no error
XSGP1 gpp enpb vbp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ enables the load
XSGP2 gpp enp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ load off
XN2P wellp g1 sp vss sg13_lv_nmos w=0.15u l=10u ng=1 $ tens of nA, low gm for the crossover
XENP sp enp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XHP wellp hbp vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ well at vdd when not selected
XFP vdd vfg wellp vss sg13_lv_nmos w=1u l=0.5u ng=1 $ floor clamp
XCHP wellp vss cap_cmim w=36.5u l=36.5u $ 2 pF hold

XP2N welln gpn vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 $ twice the replica, so the well rests at vdd with no error
XSGN1 gpn ennb vbp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ enables the load
XSGN2 gpn enn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ load off
XN2N welln g1 sn vss sg13_lv_nmos w=0.15u l=10u ng=1 $ tens of nA, low gm for the crossover
XENN sn enn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XHN welln hbn vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ well at vdd when not selected
XFN vdd vfg welln vss sg13_lv_nmos w=1u l=0.5u ng=1 $ floor clamp
XCHN welln vss cap_cmim w=36.5u l=36.5u $ 2 pF hold
.ends comparator_trim

.subckt comparator vdd vss inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln
XPRE vdd vss inp inn vbp wellp welln outp outn comparator_preamp
XLAT vdd vss outp outn strobe comp done comparator_latch
XTRM vdd vss inp inn outp outn vbp vbn pol trim_amp trim_drive pd wellp welln comparator_trim
.ends comparator
