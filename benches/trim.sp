* trim: wake, body trim and hold with injected offsets

.param offset=0 polv=1

* supplies and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 pd vbp vbn bias

* inputs at vcm, offset in series with inp, a 2 mV step after the hold for the gain
Vcm cm 0 0.3
Vos shifted cm {offset}
Vstep stepped shifted pwl(0 0 1700n 0 1700.1n 2m)
Rinp stepped inp 100
Rinn cm inn 100
XWI1 inp 0 cparasitic c=20f
XWI2 inn 0 cparasitic c=20f

* controls: pd falls at 10 ns, bias 400 ns, detect 32 ns, trim 1200 ns, then hold
Vpd pd_s 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Rpd pd_s pd 100
Vpol pol_s 0 pwl(0 0 438n 0 438.1n {polv*vdd})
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
save v(wellp) v(welln) v(xdut.outp) v(xdut.outn) v(xdut.xpre.tail)
set offsets = ( 0 0.001 -0.001 0.005 -0.005 0.04 -0.04 0.06 -0.06 0.005 )
set pols = ( 1 1 0 1 0 1 0 1 0 0 )
let worst = 0
let n = 1
while n <= 10
  set offset_now = $offsets[$&n]
  set pol_now = $pols[$&n]
  alterparam offset = $offset_now
  alterparam polv = $pol_now
  reset
  tran 0.5n 1780n
  let difference = v(xdut.outp)-v(xdut.outn)
  let bias_p_t = v(xdut.xpre.tail)-v(wellp)
  let bias_n_t = v(xdut.xpre.tail)-v(welln)
  meas tran diff_hold find difference at=1690n
  meas tran diff_step find difference at=1770n
  meas tran wellp_v find v(wellp) at=1690n
  meas tran welln_v find v(welln) at=1690n
  meas tran bias_p max bias_p_t from=0 to=1780n
  meas tran bias_n max bias_n_t from=0 to=1780n
  let gain = (diff_hold - diff_step)/2m
  let residual_mv = -1000*diff_hold/gain
  let offset_mv = 1000*$offset_now
  let polarity = $pol_now
  let peak_bias_v = bias_p
  if bias_n > bias_p
    let peak_bias_v = bias_n
  end
  print offset_mv
  print polarity
  print residual_mv
  print wellp_v
  print welln_v
  print peak_bias_v
  print gain
  if peak_bias_v > worst
    let worst = peak_bias_v
  end
  let n = n + 1
end
let forward_bias_v = worst
print forward_bias_v
.endc
.end
