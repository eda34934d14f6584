* trim: wake, body trim and hold with injected offsets

* the wake counts repeat the controller's parameters
.param tclk=4n trelease=50n
.param sync_clocks=2 bias_clocks=64 detect_clocks=8 trim_clocks=250
.param tdetect={trelease + (sync_clocks + bias_clocks)*tclk}
.param ttrim={tdetect + detect_clocks*tclk}
.param thold={ttrim + trim_clocks*tclk}
.param tready={thold + 2*tclk}
.param tread={tready + 40n}
.param tstep={tready + 60n}
.param tgain={tready + 100n}
.param tstop={tready + 110n}
.csparam ttrim={ttrim}
.csparam thold={thold}
.csparam tread={tread}
.csparam tgain={tgain}
.csparam tstop={tstop}
.csparam trelease={trelease}
.csparam tearly={ttrim + 100n}
.csparam tmiddle={(ttrim + thold)/2}
.param offset=0 polv=1

* supplies rise with pd high
Vdd vdd 0 pwl(0 0 20n {vdd})
Vcm cm 0 pwl(0 0 20n 0.3)
Vpd pd_s 0 pwl(0 0 20n {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpd pd_s pd 100
Xbias vdd 0 pd vbp vbn bias

* inputs at vcm through the top-plate switches, offset in series with inp, 2 mV step after ready
Vos shifted cm {offset}
Vstep stepped shifted pwl(0 0 {tstep} 0 {tstep+100p} 2m)
Rinp stepped inp 100
Rinn cm inn 100
Cinp inp 0 2p
Cinn inn 0 2p

* strobes in the low clock phase during detect
Vst strobe_s 0 pulse(0 {vdd} {tdetect+tclk/2} 100p 100p {tclk/2-100p} {tclk} {detect_clocks})
Rst strobe_s strobe 100

* pol from detect, then trim and hold: the output stage stops one clock before the amplifier
Vpol pol_s 0 pwl(0 0 {ttrim} 0 {ttrim+100p} {polv*vdd})
Rpol pol_s pol 100
Vta trim_amp_s 0 pwl(0 0 {ttrim} 0 {ttrim+100p} {vdd} {thold+tclk} {vdd} {thold+tclk+100p} 0)
Rta trim_amp_s trim_amp 100
Vtd trim_drive_s 0 pwl(0 0 {ttrim} 0 {ttrim+100p} {vdd} {thold} {vdd} {thold+100p} 0)
Rtd trim_drive_s trim_drive 100

Xdut vdd 0 inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln wellp welln comparator

* bit-cell inputs and wire on the outputs
XLC comp 0 cparasitic c=12f
XLD done 0 cparasitic c=12f

* Gear at reltol 1e-3, because trapezoidal integration rang at a detect strobe until the
* timestep collapsed (ff 1.32 V 0 C at -1 mV, and tt 1.32 V 105 C at 0 mV even with xmu = 0.45).
* On those cases gear took about 13% more CPU than damped trapezoidal and moved the residual
* by at most 0.01 mV.
.option reltol=1e-3 method=gear

.control
set num_threads=1
save v(wellp) v(welln) v(xdut.outp) v(xdut.outn) v(xdut.xpre.tail) v(xdut.xtrm.g1) v(xdut.xtrm.da)
+ v(xdut.xtrm.floor)
* Cases 1 to 9 are judged for the residual, 10 has the wrong polarity, and 11 to 15 lie far
* beyond the trim range so that the selected well runs onto the floor clamp.
set offsets = ( 0 0.001 -0.001 0.005 -0.005 0.04 -0.04 0.06 -0.06 0.005 0.15 -0.15 0.3 -0.3 0.3 )
set pols = ( 1 1 0 1 0 1 0 1 0 0 1 0 1 0 0 )
set judged = ( 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 )
let worst = 0
let worst_residual = 0
let worst_ratio = 0
let lowest_margin = 10
let n = 1
while n <= 15
  set offset_now = $offsets[$&n]
  set pol_now = $pols[$&n]
  set judged_now = $judged[$&n]
  alterparam offset = $offset_now
  alterparam polv = $pol_now
  reset
  tran 0.5n $&tstop 0 1n
  let difference = v(xdut.outp)-v(xdut.outn)
  let bias_p_t = v(xdut.xpre.tail)-v(wellp)
  let bias_n_t = v(xdut.xpre.tail)-v(welln)
  meas tran diff_hold find difference at=$&tread
  meas tran diff_step find difference at=$&tgain
  meas tran wellp_v find v(wellp) at=$&tread
  meas tran welln_v find v(welln) at=$&tread
  meas tran bias_p max bias_p_t from=$&ttrim to=$&tstop
  meas tran bias_n max bias_n_t from=$&ttrim to=$&tstop
  let margin_p_t = v(wellp)-v(xdut.xtrm.floor)
  let margin_n_t = v(welln)-v(xdut.xtrm.floor)
  meas tran margin_p min margin_p_t from=$&ttrim to=$&tstop
  meas tran margin_n min margin_n_t from=$&ttrim to=$&tstop
  let gain = (diff_hold - diff_step)/2m
  let residual_mv = -1000*diff_hold/gain
  let offset_mv = 1000*$offset_now
  let polarity = $pol_now
  let peak_bias_v = bias_p
  if bias_n > bias_p
    let peak_bias_v = bias_n
  end
  let floor_margin_v = margin_p
  if margin_n < margin_p
    let floor_margin_v = margin_n
  end
  print offset_mv polarity residual_mv wellp_v welln_v peak_bias_v floor_margin_v gain

  * with no offset, the terms behind an over-trim
  if n = 1
    let overdrive = v(xdut.xtrm.g1)-v(xdut.xtrm.da)
    meas tran g1_da_early find overdrive at=$&tearly
    meas tran g1_da_middle find overdrive at=$&tmiddle
    meas tran g1_da_hold find overdrive at=$&thold
    meas tran well_early find v(wellp) at=$&tearly
    meas tran well_middle find v(wellp) at=$&tmiddle
    meas tran well_hold find v(wellp) at=$&thold
    meas tran diff_early find difference at=$&tearly
    meas tran diff_middle find difference at=$&tmiddle
    meas tran diff_end find difference at=$&thold
  end
  if peak_bias_v > worst
    let worst = peak_bias_v
  end
  if floor_margin_v < lowest_margin
    let lowest_margin = floor_margin_v
  end

  * the wrong-polarity case keeps its own small offset by design
  if $judged_now = 1
    if abs(offset_mv) < 41
      if abs(residual_mv) > worst_residual
        let worst_residual = abs(residual_mv)
      end
    end

    * A trim that does not halve an offset of 5 mV or more has run the wrong way or stopped
    if abs(offset_mv) > 4
      if abs(residual_mv)/abs(offset_mv) > worst_ratio
        let worst_ratio = abs(residual_mv)/abs(offset_mv)
      end
    end
  end
  let n = n + 1
end
let forward_bias_v = worst
let residual_worst_mv = worst_residual
let residual_ratio_worst = worst_ratio
let well_floor_min_v = lowest_margin
print forward_bias_v well_floor_min_v residual_worst_mv residual_ratio_worst
.endc
.end
