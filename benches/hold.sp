* hold: 40 mV trim, then 10 us on the hold capacitor

.param offset=40m

* supplies and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 pd vbp vbn bias

* inputs at vcm, offset in series with inp, a 2 mV step at the end for the gain
Vcm cm 0 0.3
Vos shifted cm {offset}
Vstep stepped shifted pwl(0 0 11700n 0 11700.1n 2m)
Rinp stepped inp 100
Rinn cm inn 100
XWI1 inp 0 cparasitic c=20f
XWI2 inn 0 cparasitic c=20f

* controls: pd falls at 10 ns, trim from 442 ns to 1642 ns, hold from 1646 ns
Vpd pd_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Rpd pd_s pd 100
Vpol pol_s 0 pwl(0 0 438n 0 438.1n {vdd})
Rpol pol_s pol 100
Vta trim_amp_s 0 pwl(0 0 442n 0 442.1n {vdd} 1646n {vdd} 1646.1n 0)
Rta trim_amp_s trim_amp 100
Vtd trim_drive_s 0 pwl(0 0 442n 0 442.1n {vdd} 1642n {vdd} 1642.1n 0)
Rtd trim_drive_s trim_drive 100
Vst strobe_s 0 0
Rst strobe_s strobe 100

Xdut vdd 0 inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln comparator

* bit-cell inputs and wire on the outputs
XLC comp 0 cparasitic c=12f
XLD done 0 cparasitic c=12f

.control
set num_threads=1
save v(wellp) v(welln) v(xdut.outp) v(xdut.outn)
tran 1n 11780n
let difference = v(xdut.outp)-v(xdut.outn)
meas tran diff_start find difference at=1690n
meas tran diff_end find difference at=11690n
meas tran diff_step find difference at=11770n
meas tran well_start find v(wellp) at=1690n
meas tran well_end find v(wellp) at=11690n
let gain = (diff_end - diff_step)/2m
let offset_start_mv = -1000*diff_start/gain
let offset_end_mv = -1000*diff_end/gain
let drift_mv = abs(offset_end_mv - offset_start_mv)
let well_drift_mv = 1000*(well_end - well_start)
print gain
print offset_start_mv
print well_drift_mv
print drift_mv
.endc
.end
