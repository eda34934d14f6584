* awasar model: comparator noise from .noise, and the thermal noise of one rhigh resistor
.include @HEADER@
.include @NETLIST@

* preamplifier biased as in a conversion, latch in reset, wells at vdd
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd vbp vbn bias
Vinp inp 0 dc 0.3 ac 1
Vinn inn 0 0.3
Vlow low 0 0
Xdut vdd 0 inp inn vbp vbn low low low low pd comp done vdd vdd vdd vdd comparator
XLC comp 0 cparasitic c=25f
XLD done 0 cparasitic c=25f

* rhigh alone, fed by an ac current
Irhigh 0 rnode dc 0 ac 1
XRhigh rnode 0 0 rhigh w=0.5u l=10u

.control
noise v(xdut.outp,xdut.outn) vinp dec 20 1e5 1e11
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let output_noise_v = onoise_total
let noise_v_rms = output_noise_v/noise1.gain
echo "preamp_gain = $&noise1.gain"
echo "output_noise_v = $&output_noise_v"
echo "noise_v_rms = $&noise_v_rms"

ac dec 40 1e6 1e11
let response = abs(v(xdut.outp) - v(xdut.outn))
let gain_dc = response[0]
let half_power = gain_dc/sqrt(2)
meas ac corner_hz when response=half_power fall=1
let preamp_tau_s = 1/(2*pi*corner_hz)
print gain_dc preamp_tau_s

noise v(rnode) irhigh lin 2 1e3 1e4
setplot noise3
let rhigh_ohm = onoise_spectrum[0]/inoise_spectrum[0]
let rhigh_noise_ratio = onoise_spectrum[0]/sqrt(4*1.380649e-23*@KELVIN@*rhigh_ohm)
print rhigh_ohm rhigh_noise_ratio
.endc
.end
