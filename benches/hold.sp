* hold: 40 mV trim, then the sampling window, converting at 250 MHz for its first 400 clocks

* the wake counts repeat the controller's parameters
.param tclk=4n trelease=50n
.param sync_clocks=2 bias_clocks=64 detect_clocks=8 trim_clocks=250
.param window_clocks=2500 convert_clocks=400
.param tdetect={trelease + (sync_clocks + bias_clocks)*tclk}
.param ttrim={tdetect + detect_clocks*tclk}
.param thold={ttrim + trim_clocks*tclk}
.param tready={thold + 2*tclk}
.param tconvert={tready + convert_clocks*tclk}
.param tend={tready + window_clocks*tclk}
.param tstep={tend + 20n}
.param tstop={tend + 60n}
.csparam tready={tready}
.csparam tend={tend}
.csparam tquiet={tend + 15n}
.csparam tclk={tclk}
.csparam tstop={tstop}
.csparam window_clocks={window_clocks}
.csparam convert_clocks={convert_clocks}
.csparam tconvert={tconvert}
.param offset=40m

* supplies rise with pd high
Vdd vdd 0 pwl(0 0 20n {vdd})
Vcm cm 0 pwl(0 0 20n 0.3)
Vpd pd_s 0 pwl(0 0 20n {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpd pd_s pd 100
Xbias vdd 0 pd vbp vbn bias

* Conversions: the top plates sit at vcm for the two sampling clocks, then step through a
* binary search from 300 mV towards balance, alternating in sign, once each clock. Only the
* first 400 clocks convert, because every strobe costs time steps. The rest of the 10 us holds
* with the inputs at vcm, and the window figure is extrapolated from the converting part.
* The pattern must repeat in exactly ten clocks. At 40.1 ns its steps slid onto the strobes
* late in the window and moved the offset read by 0.2 mV.
Vsearch search 0 pwl(0 0 {tready} 0 {tready+8n} 0 {tready+8.1n} 0.3 {tready+12n} 0.3 {tready+12.1n} -0.15
+ {tready+16n} -0.15 {tready+16.1n} 0.075 {tready+20n} 0.075 {tready+20.1n} -0.0375
+ {tready+24n} -0.0375 {tready+24.1n} 0.019 {tready+28n} 0.019 {tready+28.1n} -0.0094
+ {tready+32n} -0.0094 {tready+32.1n} 0.0047 {tready+36n} 0.0047 {tready+36.1n} -0.0023
+ {tready+39.9n} -0.0023 {tready+40n} 0) r={tready}
Vwindow window 0 pwl(0 0 {tready} 0 {tready+100p} 1 {tconvert} 1 {tconvert+100p} 0)
Bplates swing 0 v = v(search)*v(window)
Einp inp_plate cm swing 0 0.5
Einn inn_plate cm swing 0 -0.5

* offset in series with inp, a 2 mV step after the window for the gain
Vos shifted inp_plate {offset}
Vstep stepped shifted pwl(0 0 {tstep} 0 {tstep+100p} 2m)
Rinp stepped inp 100
Rinn inn_plate inn 100
Cinp inp 0 2p
Cinn inn 0 2p

* strobes in the low clock phase during detect and in the eight decision clocks of each conversion
Vst_detect strobe_a 0 pulse(0 {vdd} {tdetect+tclk/2} 100p 100p {tclk/2-100p} {tclk} {detect_clocks})
Vst_convert strobe_b strobe_a pulse(0 {vdd} {tready+2*tclk+tclk/2} 100p 100p {tclk/2-100p} {tclk} {convert_clocks - 2})
Bst_gate strobe_s 0 v = v(strobe_b)*(1 - v(sampling))
Vsampling sampling_s 0 pulse(0 1 {tready} 100p 100p {2*tclk-200p} {10*tclk})
Rsampling sampling_s sampling 1
Rst strobe_s strobe 100

* pol, trim and hold as the controller drives them
Vpol pol_s 0 pwl(0 0 {ttrim} 0 {ttrim+100p} {vdd})
Rpol pol_s pol 100
Vta trim_amp_s 0 pwl(0 0 {ttrim} 0 {ttrim+100p} {vdd} {thold+tclk} {vdd} {thold+tclk+100p} 0)
Rta trim_amp_s trim_amp 100
Vtd trim_drive_s 0 pwl(0 0 {ttrim} 0 {ttrim+100p} {vdd} {thold} {vdd} {thold+100p} 0)
Rtd trim_drive_s trim_drive 100

Xdut vdd 0 inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln wellp welln comparator

* bit-cell inputs and wire on the outputs
XLC comp 0 cparasitic c=12f
XLD done 0 cparasitic c=12f

* Trapezoidal gives the same figures as gear in 83% of the CPU. At reltol 1e-3 the extrapolated
* window moved by 23 clocks, so the header's 1e-4 stays.
.option method=trap

.control
set num_threads=1
save v(wellp) v(xdut.outp) v(xdut.outn)
tran 1n $&tstop 0 2n
let difference = v(xdut.outp)-v(xdut.outn)
meas tran diff_end find difference at=$&tquiet
meas tran diff_step find difference at=$&tstop
let gain = (diff_end - diff_step)/2m

* Offset in a sampling clock every 100 clocks, then at the end. The first read waits 11
* clocks, because vbp takes about 30 ns to recover when the trim amplifier's supply opens.
let checkpoints = 5
let offsets_mv = vector(checkpoints + 1)
let k = 0
while k <= checkpoints
  let t_read = $&tready + (k*100 + 11)*$&tclk
  if k = checkpoints
    let t_read = $&tconvert + $&tclk
  end
  meas tran diff_k find difference at=$&t_read
  let offsets_mv[k] = -1000*diff_k/gain
  let k = k + 1
end
meas tran diff_last find difference at=$&tend
let offset_start_mv = offsets_mv[0]
let offset_end_mv = -1000*diff_last/gain
let convert_drift_mv = abs(offsets_mv[checkpoints] - offset_start_mv)
let drift_mv = abs(offset_end_mv - offset_start_mv)
let k = 1
let convert_span_mv = 0
while k <= checkpoints
  if abs(offsets_mv[k] - offset_start_mv) > convert_span_mv
    let convert_span_mv = abs(offsets_mv[k] - offset_start_mv)
  end
  let k = k + 1
end

* clocks of converting window within 0.5 mV, at the rate of the converting part
let window_ok_clocks = $&convert_clocks*0.5/(convert_span_mv + 1e-6)

meas tran well_start find v(wellp) at=$&tready
meas tran well_end find v(wellp) at=$&tend
meas tran ripple_max max v(wellp) from=$&tready to=$&tconvert
meas tran ripple_min min v(wellp) from=$&tready to=$&tconvert
let well_drift_mv = 1000*(well_end - well_start)
let well_span_mv = 1000*(ripple_max - ripple_min)
print gain offset_start_mv well_drift_mv well_span_mv convert_drift_mv drift_mv window_ok_clocks
.endc
.end
