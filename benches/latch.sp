* latch: decision time, preamp gain and systematic trip point of the comparator

* s1 to s11 are the input differences at the strobes (mV at the comparator input)
.param gstep=2 s1=0 s2=0 s3=0 s4=0 s5=0 s6=0 s7=0 s8=0 s9=0 s10=0 s11=0

* supplies and bias, pd high from the start
Vdd vdd 0 pwl(0 0 20n {vdd})
Vpd pd_s 0 pwl(0 0 20n {vdd} 30n {vdd} 30.1n 0)
Rpd pd_s pd 100
Xbias vdd 0 pd vbp vbn bias

* top plates, 2 pF a side behind 100 ohm
* a 2 mV step at 400 ns for gain and time constant, then one value a strobe from the strobe before
Vinp inp_s 0 pwl(0 {0.3-0.5m*gstep} 400n {0.3-0.5m*gstep} 400.1n {0.3+0.5m*gstep}
+ 418.1n {0.3+0.5m*gstep} 418.2n {0.3+0.5m*s1} 422.1n {0.3+0.5m*s1} 422.2n {0.3+0.5m*s2}
+ 426.1n {0.3+0.5m*s2} 426.2n {0.3+0.5m*s3} 430.1n {0.3+0.5m*s3} 430.2n {0.3+0.5m*s4}
+ 434.1n {0.3+0.5m*s4} 434.2n {0.3+0.5m*s5} 438.85n {0.3+0.5m*s5} 438.95n {0.3+0.5m*s6}
+ 441.35n {0.3+0.5m*s6} 441.45n {0.3+0.5m*s7} 443.85n {0.3+0.5m*s7} 443.95n {0.3+0.5m*s8}
+ 446.35n {0.3+0.5m*s8} 446.45n {0.3+0.5m*s9} 450.1n {0.3+0.5m*s9} 450.2n {0.3+0.5m*s10}
+ 454.1n {0.3+0.5m*s10} 454.2n {0.3+0.5m*s11})
Vinn inn_s 0 pwl(0 {0.3+0.5m*gstep} 400n {0.3+0.5m*gstep} 400.1n {0.3-0.5m*gstep}
+ 418.1n {0.3-0.5m*gstep} 418.2n {0.3-0.5m*s1} 422.1n {0.3-0.5m*s1} 422.2n {0.3-0.5m*s2}
+ 426.1n {0.3-0.5m*s2} 426.2n {0.3-0.5m*s3} 430.1n {0.3-0.5m*s3} 430.2n {0.3-0.5m*s4}
+ 434.1n {0.3-0.5m*s4} 434.2n {0.3-0.5m*s5} 438.85n {0.3-0.5m*s5} 438.95n {0.3-0.5m*s6}
+ 441.35n {0.3-0.5m*s6} 441.45n {0.3-0.5m*s7} 443.85n {0.3-0.5m*s7} 443.95n {0.3-0.5m*s8}
+ 446.35n {0.3-0.5m*s8} 446.45n {0.3-0.5m*s9} 450.1n {0.3-0.5m*s9} 450.2n {0.3-0.5m*s10}
+ 454.1n {0.3-0.5m*s10} 454.2n {0.3-0.5m*s11})
Rinp inp_s inp 100
Rinn inn_s inn 100
Ctop_p inp 0 2p
Ctop_n inn 0 2p

* strobes: five of 2 ns at 250 MHz from 420 ns, four of 1.25 ns at 400 MHz from 440 ns,
* two of 2 ns from 452 ns
Vst strobe_s 0 pwl(0 0
+ 419.95n 0 420.05n {vdd} 421.95n {vdd} 422.05n 0 423.95n 0 424.05n {vdd} 425.95n {vdd} 426.05n 0
+ 427.95n 0 428.05n {vdd} 429.95n {vdd} 430.05n 0 431.95n 0 432.05n {vdd} 433.95n {vdd} 434.05n 0
+ 435.95n 0 436.05n {vdd} 437.95n {vdd} 438.05n 0
+ 439.95n 0 440.05n {vdd} 441.2n {vdd} 441.3n 0 442.45n 0 442.55n {vdd} 443.7n {vdd} 443.8n 0
+ 444.95n 0 445.05n {vdd} 446.2n {vdd} 446.3n 0 447.45n 0 447.55n {vdd} 448.7n {vdd} 448.8n 0
+ 451.95n 0 452.05n {vdd} 453.95n {vdd} 454.05n 0 455.95n 0 456.05n {vdd} 457.95n {vdd} 458.05n 0)
Rst strobe_s strobe 100

* trim idle, both wells at vdd
Vzero zero 0 0
Rpol zero pol 100
Rta zero trim_amp 100
Rtd zero trim_drive 100

Xdut vdd 0 inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln wellp welln comparator

* eight bit-cell gates and wire on each output
XLC comp 0 cparasitic c=25f
XLD done 0 cparasitic c=25f

.control
set num_threads=1
save v(inp) v(inn) v(xdut.outp) v(xdut.outn) v(strobe) v(comp) v(done) vdd#branch v(wellp) v(welln)

* trip point by bisection to 10 uV within 2.56 mV, one level strobed after a large positive
* input and one after a large negative input, each with its own interval
let low_high = -2.56
let high_high = 2.56
let low_low = -2.56
let high_low = 2.56
let step = 0
while step < 9
  let level_high = (low_high+high_high)/2
  let level_low = (low_low+high_low)/2
  alterparam s1 = 1
  alterparam s2 = $&level_high
  alterparam s3 = -1
  alterparam s4 = $&level_low
  reset
  tran 0.5n 434.5n
  meas tran supply find v(vdd) at=410n
  meas tran after_high find v(comp) at=426.3n
  meas tran after_low find v(comp) at=434.3n
  if step = 0
    let vin = v(inp)-v(inn)
    let vout = v(xdut.outn)-v(xdut.outp)
    meas tran in_0 find vin at=399.9n
    meas tran in_1 find vin at=405n
    meas tran out_0 find vout at=399.9n
    meas tran out_1 find vout at=415.9n
    meas tran in_area integ vin from=400n to=405n
    meas tran out_area integ vout from=400n to=405n
    meas tran preamp_level_v find v(xdut.outp) at=399.9n
    meas tran well_p find v(wellp) at=399.9n
    meas tran well_n find v(welln) at=399.9n
    let gain = (out_1-out_0)/(in_1-in_0)
    let tau = 1e9*((out_1*5n-out_area)/(out_1-out_0) - (in_1*5n-in_area)/(in_1-in_0))
    set gain_text = "$&gain"
    set tau_text = "$&tau"
    let wells = 1000*(well_p-well_n)
    let preamp_offset = 1000*((in_0+in_1)/2-(out_0+out_1)/2/gain)
    set wells_text = "$&wells"
    set offset_text = "$&preamp_offset"
  end
  if after_high > supply/2
    let high_high = level_high
  else
    let low_high = level_high
  end
  if after_low > supply/2
    let high_low = level_low
  else
    let low_low = level_low
  end
  let step = step+1
end
let trip_high = (low_high+high_high)/2
let trip_low = (low_low+high_low)/2

* A search that never left one end of its interval has found only a bound. The bound is
* printed, which fails the trip row, and the log says so.
if abs(trip_high) > 2.55
  echo "note: the trip point after a positive input lies beyond 2.56 mV, the bound is printed"
  let trip_high = 2.56*trip_high/abs(trip_high)
end
if abs(trip_low) > 2.55
  echo "note: the trip point after a negative input lies beyond 2.56 mV, the bound is printed"
  let trip_low = 2.56*trip_low/abs(trip_low)
end
set trip_high_text = "$&trip_high"
set trip_low_text = "$&trip_low"
let preamp_gain = $gain_text
let preamp_tau_ns = $tau_text
let well_difference_mv = $wells_text
let preamp_offset_mv = $offset_text
let trip_mv = ($trip_high_text+$trip_low_text)/2
let hysteresis_mv = $trip_high_text - $trip_low_text
print preamp_gain preamp_tau_ns preamp_offset_mv well_difference_mv trip_mv hysteresis_mv

* 0.5 mV at the latch input after either decision, at 250 MHz (s1 to s5) and 400 MHz (s6 to s9),
* then 3 uV at the comparator input (s10, s11)
let test = 0.5/preamp_gain
alterparam s1 = -$&test
alterparam s2 = $&test
alterparam s3 = $&test
alterparam s4 = -$&test
alterparam s5 = -$&test
alterparam s6 = $&test
alterparam s7 = $&test
alterparam s8 = -$&test
alterparam s9 = -$&test
alterparam s10 = 0.003
alterparam s11 = -0.003
reset
tran 0.5n 460n
meas tran supply find v(vdd) at=410n
let half = supply/2
let rises = vector(11)
let rises[0] = 420n
let rises[1] = 424n
let rises[2] = 428n
let rises[3] = 432n
let rises[4] = 436n
let rises[5] = 440n
let rises[6] = 442.5n
let rises[7] = 445n
let rises[8] = 447.5n
let rises[9] = 452n
let rises[10] = 456n
let widths = vector(11)*0+2n
let widths[5] = 1.25n
let widths[6] = 1.25n
let widths[7] = 1.25n
let widths[8] = 1.25n
let signs = vector(11)*0
let signs[1] = 1
let signs[2] = 1
let signs[5] = 1
let signs[6] = 1
let latch_delay_ns = 0
let latch_delay_stretch_ns = 0
let balance_delay_ns = 0
let wrong_decisions = 0
let undefined_decisions = 0
let done_not_reset = 0
let comp_lead_ps = 1000
let k = 0
while k < 11
  let start = rises[k]-0.2n
  let late = rises[k]+widths[k]
  let before = rises[k]-0.1n
  let after = rises[k]+widths[k]+0.3n
  meas tran t_strobe when v(strobe)=$&half rise=1 td=$&start
  let t_done = 1
  meas tran t_done when v(done)=$&half rise=1 td=$&start
  meas tran done_before find v(done) at=$&before
  meas tran comp_after find v(comp) at=$&after
  let delay = 1e9*(t_done-t_strobe)
  if t_done > late
    let delay = 1e9*(late-t_strobe)+1
  end
  if k < 5
    if delay > latch_delay_ns
      let latch_delay_ns = delay
    end
  end
  if k > 4
    if k < 9
      if delay > latch_delay_stretch_ns
        let latch_delay_stretch_ns = delay
      end
    end
  end
  if k > 8
    if delay > balance_delay_ns
      let balance_delay_ns = delay
    end
  end
  if done_before > 0.1*supply
    let done_not_reset = done_not_reset+1
  end
  if comp_after > 0.1*supply
    if comp_after < 0.9*supply
      let undefined_decisions = undefined_decisions+1
    end
  end
  if k < 9
    let decided = comp_after gt half
    let wrong_decisions = wrong_decisions+abs(decided-signs[k])
  end
  meas tran comp_before find v(comp) at=$&before
  if abs(comp_after-comp_before) > half
    meas tran t_comp when v(comp)=$&half cross=1 td=$&start
    let lead = 1e12*(t_done-t_comp)
    if lead < comp_lead_ps
      let comp_lead_ps = lead
    end
  end
  let k = k+1
end

* kickback of the last strobe on the preamp outputs and the top plates, and what is left
* of it 0.1 ns before a strobe would follow
let vin = v(inp)-v(inn)
let vout = v(xdut.outn)-v(xdut.outp)
meas tran vin_ref find vin at=455.9n
meas tran vout_ref find vout at=455.9n
meas tran outp_ref find v(xdut.outp) at=455.9n
let plate_dev = abs(vin-vin_ref)
let out_dev = abs(vout-vout_ref)
let level_dev = abs(v(xdut.outp)-outp_ref)
meas tran plate_peak max plate_dev from=455.9n to=459.9n
meas tran out_peak max out_dev from=455.9n to=459.9n
meas tran level_peak max level_dev from=455.9n to=459.9n
meas tran out_left find out_dev at=459.9n
meas tran plate_left find plate_dev at=459.9n
let kick_plate_uv = 1e6*plate_peak
let kick_plate_left_uv = 1e6*plate_left
let kick_out_mv = 1e3*out_peak
let kick_out_left_mv = 1e3*out_left
let kick_level_mv = 1e3*level_peak

* supply rise while strobing at 250 MHz without a pause, over the idle comparator and bias
meas tran strobing avg vdd#branch from=419.9n to=435.9n
meas tran idle avg vdd#branch from=405n to=417n
let latch_power_uw = 1e6*supply*(idle-strobing)
let idle_power_uw = -1e6*supply*idle
print latch_delay_ns latch_delay_stretch_ns balance_delay_ns
print kick_plate_uv kick_plate_left_uv kick_out_mv kick_out_left_mv kick_level_mv
print wrong_decisions undefined_decisions done_not_reset comp_lead_ps latch_power_uw idle_power_uw
.endc
.end
