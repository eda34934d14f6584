bias start-up after pd release, from a steady supply and after a supply ramp

.param tramp=1u trel1=2u tpd2=5u trel2=6u tend=8u

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Rpd pd_drive pd 1k
Vpd pd_drive 0 pwl(0 0 {tramp} {vdd} {trel1} {vdd} {trel1+100p} 0 {tpd2} 0 {tpd2+100p} {vdd} {trel2} {vdd} {trel2+100p} 0)

Xbias vdd vss pd vbp vbn bias

* comparator tails and error amplifier: 15 PMOS and 5 NMOS units of gate area
XLP1 vdd vbp vdd vdd sg13_lv_pmos w=30u l=1u ng=15
XLN1 vss vbn vss vss sg13_lv_nmos w=5u l=1u ng=5
XWP vbp vss cparasitic c=50f
XWN vbn vss cparasitic c=50f

* mirror units into loads
XMU out vbp vdd vdd sg13_lv_pmos w=2u l=1u ng=1
Vmeas out half 0
Vhalf half 0 {vdd/2}
XMUN vdd vbn outn vss sg13_lv_nmos w=1u l=1u ng=1
Vmeasn outn 0 0

.tran 1n {tend}

.control
set num_threads=1
save i(vmeas) i(vmeasn) @n.xbias.xmns3.nsg13_lv_nmos[ids] @n.xbias.xmn1.nsg13_lv_nmos[ids]
run
let iu = abs(i(vmeas))*1e6
let inu = abs(i(vmeasn))*1e6
meas tran ifinal1 avg iu from=4.5u to=5u
meas tran ifinal2 avg iu from=7.5u to=8u
meas tran infinal avg inu from=7.5u to=8u
let err1 = abs(iu/ifinal1 - 1)
let err2 = abs(iu/ifinal2 - 1)
let tlast1 = 1
let tlast2 = 1
meas tran tlast1 when err1=0.02 cross=last from=2u to=5u
meas tran tlast2 when err2=0.02 cross=last from=6u to=8u
let t1 = (tlast1 - 2u)*1e9
let t2 = (tlast2 - 6u)*1e9
let startup = t1
if t2 > t1
  let startup = t2
end

* start-up device against the core branch at the end of each release
let startup_device = abs(@n.xbias.xmns3.nsg13_lv_nmos[ids])
let core_branch = abs(@n.xbias.xmn1.nsg13_lv_nmos[ids])
meas tran kick1 find startup_device at=5u
meas tran branch1 find core_branch at=5u
meas tran kick2 find startup_device at=8u
meas tran branch2 find core_branch at=8u
let startup_fraction = kick1/branch1
if kick2/branch2 > startup_fraction
  let startup_fraction = kick2/branch2
end
let iref_low = ifinal1
if ifinal2 < ifinal1
  let iref_low = ifinal2
end
let iref_high = ifinal1
if ifinal2 > ifinal1
  let iref_high = ifinal2
end
echo "startup_ns = $&startup"
echo "startup_fraction = $&startup_fraction"
echo "iref_ua = $&ifinal2"
echo "iref_low_ua = $&iref_low"
echo "iref_high_ua = $&iref_high"
.endc
.end
