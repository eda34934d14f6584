DAC switch on-resistance against voltage, MSB plate sizes

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 0.6
Vlevel level 0 0

* sampling gate, both ends near the swept level
Xsample sample_b level vdd vss vref vss cdac_sample_gate k=128
Isample level sample_b 10u

* reference gate
Xref ref_b level vdd vss vref vss cdac_ref_gate k=128
Iref level ref_b 10u

* ground switch, source at vss and drain at the swept level
Vdrain drain 0 0
Xgnd drain vdd vss cdac_gnd_switch k=128

* whole DAC in power-down, which also brings in its switch cells
Xdac vdd vss vss vss vref vss vdd vss vdd vss vdd vss vss vss
+ vss vss vss vss vss vss vss vss topp topn d7 d6 d5 d4 d3 d2 d1 d0 cdac

* the default sparse solver loses the operating point of the DAC logic at ss 0 C
.option klu

.dc Vlevel 0 0.6 0.01

.control
set num_threads=1
run
let r_sample = (v(sample_b) - v(level))/10u
let r_ref = (v(ref_b) - v(level))/10u
dc Vdrain 0.005 0.6 0.005
let r_gnd = v(drain)/abs(i(vdrain))
let r_sample_max = vecmax(dc1.r_sample)
let r_ref_max = vecmax(dc1.r_ref)
let r_gnd_max = vecmax(r_gnd)
echo "r_sample_ohm = $&r_sample_max"
echo "r_ref_ohm = $&r_ref_max"
echo "r_gnd_ohm = $&r_gnd_max"
.endc
.end
