DAC switch on-resistance against voltage, and the time constant of the sampling network

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 0.6
Vlevel level 0 0

* MSB switches alone, both ends near the swept level
Xsample sample_b level vdd vss vref vss cdac_sample_gate k=128
Isample level sample_b 10u
Xref ref_b level vdd vss vref vss cdac_ref_gate k=128
Iref level ref_b 10u

* ground switch, source at vss and drain at the swept level
Vdrain drain 0 0
Xgnd drain vdd vss cdac_gnd_switch k=128

* whole DAC tracking, inputs through 100 ohm and vcm through 10 ohm
Vinp inp_source 0 0.3 ac 1
Rinp inp_source inp 100
Vinn inn_source 0 0.3
Rinn inn_source inn 100
Vcm cm_source 0 0.3
Rcm cm_source cm 10
Vtref tref_source 0 0.6
Rtref tref_source tref 10
Vsample_e sample_e 0 {vdd} ac 0
Vsample_l sample_l 0 {vdd} ac 0
Vsample_lb sample_lb 0 0 ac 0
Xdac vdd vss inp inn tref cm vss sample_e vss sample_l sample_lb vss vss vss
+ vss vss vss vss vss vss vss vss topp topn d7 d6 d5 d4 d3 d2 d1 d0 cdac

* KLU loses the operating point of the tracking DAC at tt, with the MSB's 128 unit capacitors
* on one bottom plate, while the default solver reaches it by gmin or source stepping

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

* The charge that the P top plate takes from vcm lags the input by the network's time
* constant, so at 10 MHz tau is Re(y)/(w Im(y)) with y = i(vcm)/v(vinp).
setplot const
let omega = 2*pi*10e6
let tau_max = 0
let level_worst = 0
let capacitance = 0
let step = 0
repeat 25
  let input_level = step*0.025
  alter vinp dc = $&input_level
  alter vinn dc = $&input_level
  ac lin 1 10e6 10e6
  let admittance = i(vcm)/v(inp_source)
  let tau = real(admittance)/(omega*imag(admittance))
  if tau > tau_max
    let tau_max = tau
    let level_worst = input_level
    let capacitance = abs(imag(admittance))/omega
  end
  let step = step + 1
end
let sampling_tau_ns = tau_max*1e9
let sampling_level_v = level_worst
let sampled_pf = capacitance*1e12
echo "sampling_tau_ns = $&sampling_tau_ns"
echo "sampling_level_v = $&sampling_level_v"
echo "sampled_pf = $&sampled_pf"

* loads on the clock generator, gates on, inputs at 0.3 V
alter vinp dc = 0.3
alter vinp ac = 0
alter vinn dc = 0.3
alter vsample_l ac = 1
ac lin 1 10e6 10e6
let sample_l_ff = abs(imag(i(vsample_l)))/omega*1e15
echo "sample_l_load_ff = $&sample_l_ff"
alter vsample_l ac = 0
alter vsample_lb ac = 1
ac lin 1 10e6 10e6
let sample_lb_ff = abs(imag(i(vsample_lb)))/omega*1e15
echo "sample_lb_load_ff = $&sample_lb_ff"
alter vsample_lb ac = 0
alter vsample_e ac = 1
ac lin 1 10e6 10e6
let sample_e_ff = abs(imag(i(vsample_e)))/omega*1e15
echo "sample_e_load_ff = $&sample_e_ff"
.endc
.end
