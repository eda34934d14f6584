* averagers, error amplifier, output and reference stages, floor clamp
.subckt comparator_trim vdd vss inp inn outp outn vbp vbn pol trim_amp trim_drive pd holdp holdn

* controls
XC1 vdd vss pol polb comparator_inv
XC2 vdd vss trim_amp trim_amp_b comparator_inv
XC3 vdd vss trim_drive settled trim_drive_b comparator_nand2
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
XC10 vdd vss pd released_b hold_off comparator_nor2

* averager switches
* The averagers follow the preamplifier from release until the hold ends, so the amplifier
* starts from the real error and not from two discharged capacitors.
XC14 vdd vss pd released waiting comparator_nor2
XC15 vdd vss waiting ea trackb comparator_nor2
XC16 vdd vss trackb track comparator_inv

* coarse phase controls
XC17 vdd vss eab fine bypass comparator_nor2
XC18 vdd vss enpb fine enpc comparator_nor2
XC19 vdd vss ennb fine ennc comparator_nor2
XC20 vdd vss enpc enpcb comparator_inv
XC21 vdd vss ennc enncb comparator_inv
XC22 vdd vss eab settled kick comparator_nor2

* loads of both wells
XC23 vdd vss trim_drive_b pd drive comparator_nor2
XC24 vdd vss drive drive_b comparator_inv
XC25 vdd vss drive_b fine coarse comparator_nor2
XC26 vdd vss coarse coarse_b comparator_inv

* output enable delay
* The output stages start about 100 ns after the amplifier, once its mirror has charged.
* Until then g1 is held low. Otherwise g1 rises while da charges, the output transistors
* share the well's charge with their floating sources, and every trim starts with a pull-down.
XDL1 ramp vbp vdde vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ about 0.6 uA
XDL2 ramp eab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the ramp between trims
XDLC ramp vss cap_cmim w=7u l=7u $ 73 fF
XDL3 vdd vss ramp settled_b comparator_inv
XDL4 vdd vss settled_b settled comparator_inv

* coarse phase timer
* Until this timer runs out the averagers are bypassed and the coarse output stages help,
* so the large move ends without the overshoot that the averager's lag gives while the
* amplifier is saturated. The fine loop, with the averagers, then settles the last mV.
XFL1 fine_ramp vbp vdde vdd sg13_lv_pmos w=0.5u l=4u ng=1 $ about 0.6 uA
XFL2 fine_ramp eab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the ramp between trims
XFLC fine_ramp vss cap_cmim w=28u l=28u $ 1.2 pF, so the coarse move ends at ff 1.08 V 105 C even with XCL's lower gain
XFL3 vdd vss fine_ramp fine_b comparator_inv
XFL4 vdd vss fine_b fine comparator_inv

* averagers
XSAP outp track sap vss sg13_lv_nmos w=1u l=0.13u ng=1 $ connects only while tracking
XSAN outn track san vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches
XRAP sap avp vss rhigh w=0.5u l=20u b=0 $ 60 kohm with 1 pF, about 100 ns at ss_cold
XRAN san avn vss rhigh w=0.5u l=20u b=0 $ matches
XBAP sap bypass avp vss sg13_lv_nmos w=1u l=0.13u ng=1 $ shorts the averager in the coarse phase
XBAN san bypass avn vss sg13_lv_nmos w=1u l=0.13u ng=1 $ matches
XCAP avp vss cap_cmim w=25.8u l=25.8u $ 1 pF
XCAN avn vss cap_cmim w=25.8u l=25.8u $ 1 pF

* polarity multiplexers
XMA1 ea_a pol avn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no DC current
XMA2 ea_a polb avp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no DC current
XMB1 ea_b pol avp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no DC current
XMB2 ea_b polb avn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ gates only, no DC current

* supply gating
* The current sources keep their gates on vbp and lose their supply instead. Gating vbp
* itself dumps the gates' charge into the bias, which then takes 300 ns to recover at ss_cold.
XSB1 vdde eab vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 $ under 20 mV drop with the trim running

* first stage
XT tail vbp vdde vdd sg13_lv_pmos w=4u l=1u ng=1 $ 20 uA, two units, so g1 lags the coarse phase by less and it overshoots less
XPA da ea_a tail vdd sg13_lv_pmos w=8u l=2u ng=1 $ long for gain, 0.6 mV sigma a device
XPB g1 ea_b tail vdd sg13_lv_pmos w=8u l=2u ng=1 $ matches
* self-cascoded mirror: the wide upper device keeps the long lower one near the edge of
* triode, which raises the output resistance without a cascode bias
XNA1 dam da vss vss sg13_lv_nmos w=8u l=4u ng=1 $ long lower device
XNA2 da da dam vss sg13_lv_nmos w=16u l=1u ng=1 $ eight times the lower device's W/L
XNB1 g1m da vss vss sg13_lv_nmos w=8u l=4u ng=1 $ matches
XNB2 g1 da g1m vss sg13_lv_nmos w=16u l=1u ng=1 $ matches
XG1C g1 settled_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ holds the output transistors off until the mirror has charged
* In the coarse phase the coarse transistors' gm put the loop's crossover above the pole at
* g1, with 12 to 26 degrees of margin. A long switch from g1 to da lowers g1's impedance while
* coarse is high and leaves the fine phase alone.
XCL g1 coarse da vss sg13_lv_nmos w=0.15u l=15u ng=1 $ about 1 Mohm, enough for 55 degrees at ff 1.32 V 105 C
XDAC da eab vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ clears da when the amplifier stops, so the reference copies turn off with g1 at the hold

* load bias from a replica of the fine output transistor at g1 = da
* Eight copies give vbp2 enough current to settle within the trim. A single copy left it
* 20 us behind at ss_cold, and the loads were off for the whole trim.
XMB3 vbp2 vbp2 vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ eight load units
XMB4A vbp2 da vss vss sg13_lv_nmos w=0.15u l=24u ng=1 $ copy of the fine output transistors
XMB4B vbp2 da vss vss sg13_lv_nmos w=0.15u l=24u ng=1 $ copy
XMB4C vbp2 da vss vss sg13_lv_nmos w=0.15u l=24u ng=1 $ copy
XMB4D vbp2 da vss vss sg13_lv_nmos w=0.15u l=24u ng=1 $ copy
XMB4E vbp2 da vss vss sg13_lv_nmos w=0.15u l=24u ng=1 $ copy
XMB4F vbp2 da vss vss sg13_lv_nmos w=0.15u l=24u ng=1 $ copy
XMB4G vbp2 da vss vss sg13_lv_nmos w=0.15u l=24u ng=1 $ copy
XMB4H vbp2 da vss vss sg13_lv_nmos w=0.15u l=24u ng=1 $ copy
* vbp2 starts from vdd, so a unit sink pulls it down while the output stages wait
XKB1 vbp2 kick kick_sink vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, on only in the first 100 ns of a trim
XKB2 kick_sink vbn vss vss sg13_lv_nmos w=1u l=1u ng=1 $ one unit sink

* floor reference, a third of the way from the pair's common source to vss
* A divider sets the floor, so its depth does not follow the bias current. A unit sink under
* one resistor gave 0.335 V at ss_cold and 0.55 V at ff_hot.
XRT csr vbp vdde vdd sg13_lv_pmos w=4u l=1u ng=1 $ 20 uA, two units
XRP vss inp csr vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ one twentieth of a pair device
XRN vss inn csr vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ one twentieth of a pair device
XRF csr floor vss rhigh w=1u l=25u b=0 $ upper third of the divider
XRS floor vss vss rhigh w=1u l=50u b=0 $ lower two thirds, 9 uA at tt
XFS vfg vbn vss vss sg13_lv_nmos w=0.5u l=5u ng=1 $ a tenth of a unit sink, 1 uA
XFR vfg vfg floor vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ replica of the series clamps

* output stages
* Every pull-down of a well passes a series PMOS whose gate sits one replica drop below the
* floor, so the pull-down chokes as the well reaches the floor. A follower from vdd onto the
* well had to carry the whole coarse pull-down there and let the well sag 0.12 V below the
* floor at ss_cold.
* The loads sit behind a series switch, so that in the hold the off loads leak through a stack.
* The unselected well gets the same stages with their gates at da, the first stage's balance
* level. With no offset both wells then sag alike and the loop settles at g1 = da, so neither
* the finite gain nor the triode load near vdd leaves a residual.
XPSP loadp drive_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series switch
XP2P holdp gpp loadp vdd sg13_lv_pmos w=1.5u l=2u ng=1 $ one and a half units, so a full trim balances near g1 = da at ff 105 C
XSGP1 gpp drive_b vbp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ enables the load
XSGP2 gpp drive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ load off
XN2P pullp g1 sp vss sg13_lv_nmos w=0.15u l=24u ng=1 $ fine, tens of nA at rest
XENP sp enp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XPCP holdp gcp loadp vdd sg13_lv_pmos w=24u l=2u ng=1 $ 24 units, twice the coarse transistor at g1 = da at ff 105 C, so the coarse phase ends short
XSCP1 gcp coarse_b vbp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ enables the coarse load
XSCP2 gcp coarse vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ coarse load off
XNCP pullp g1 scp vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ coarse, about 6 uA with g1 high
XECP scp enpc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XDFP pullp da dfp vss sg13_lv_nmos w=0.15u l=24u ng=1 $ reference copy of XN2P, on when the other well is selected
XEDFP dfp enn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XDCP pullp da dcp vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ reference copy of XNCP
XEDCP dcp ennc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XHP holdp hold_off vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ well at vdd until the trim starts
XFP pullp vfg holdp vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ series floor clamp, matches the replica
XCHP holdp vss cap_cmim w=51.6u l=51.6u $ 4 pF hold, for a low crossover and a small drift

XPSN loadn drive_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ series switch
XP2N holdn gpn loadn vdd sg13_lv_pmos w=1.5u l=2u ng=1 $ one and a half units, so a full trim balances near g1 = da at ff 105 C
XSGN1 gpn drive_b vbp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ enables the load
XSGN2 gpn drive vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ load off
XN2N pulln g1 sn vss sg13_lv_nmos w=0.15u l=24u ng=1 $ fine, tens of nA at rest
XENN sn enn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XPCN holdn gcn loadn vdd sg13_lv_pmos w=24u l=2u ng=1 $ 24 units, twice the coarse transistor at g1 = da at ff 105 C, so the coarse phase ends short
XSCN1 gcn coarse_b vbp2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ enables the coarse load
XSCN2 gcn coarse vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ coarse load off
XNCN pulln g1 scn vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ coarse, about 6 uA with g1 high
XECN scn ennc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XDFN pulln da dfn vss sg13_lv_nmos w=0.15u l=24u ng=1 $ reference copy of XN2N, on when the other well is selected
XEDFN dfn enp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XDCN pulln da dcn vss sg13_lv_nmos w=0.15u l=1.5u ng=1 $ reference copy of XNCN
XEDCN dcn enpc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ enable
XHN holdn hold_off vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 $ well at vdd until the trim starts
XFN pulln vfg holdn vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ series floor clamp, matches the replica
XCHN holdn vss cap_cmim w=51.6u l=51.6u $ 4 pF hold, for a low crossover and a small drift
.ends comparator_trim
