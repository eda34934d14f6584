* loop: body-trim loop gain, Tian probe between the comparator's hold and well ports

.param offset=1m polv=1

* supplies and bias
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd vbp vbn bias

* inputs at vcm through the top-plate switches, offset in series with inp
Vcm cm 0 0.3
Vos shifted cm {offset}
Rinp shifted inp 100
Rinn cm inn 100
Cinp inp 0 2p
Cinn inn 0 2p

* controls held in the trim state
Vpol pol_s 0 {polv*vdd}
Rpol pol_s pol 100
Vta trim_amp_s 0 {vdd}
Rta trim_amp_s trim_amp 100
Vtd trim_drive_s 0 {vdd}
Rtd trim_drive_s trim_drive 100
Vst strobe_s 0 0
Rst strobe_s strobe 100

* The loop is broken at the cell's ports, where the drawn core's extracted loop is probed.
Xdut vdd 0 inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln holdp holdn comparator
XLC comp 0 cparasitic c=12f
XLD done 0 cparasitic c=12f

* Tian probes, only the selected one is excited
Vprobep wellp holdp dc 0 ac {polv}
Iprobep 0 wellp dc 0 ac 0
Vproben welln holdn dc 0 ac {1-polv}
Iproben 0 welln dc 0 ac 0

* DC pins on the hold nodes, closed (1 ohm) only for the selected well
* ngspice does not find the closed loop's operating point from scratch at every point, so the
* control block pins the well and moves the pin until it carries no current. At 100 Hz the
* inductor is 6e14 ohm, far above rshunt.
Vpinp vdd pinp_s 0
Rpinp pinp_s pinp_l 1e15
Lpinp pinp_l holdp 1e12
Vpinn vdd pinn_s 0
Rpinn pinn_s pinn_l 1e15
Lpinn pinn_l holdn 1e12

* KLU, because with the default solver the first pinned point at -40 mV, ss_cold 1.08 V 0 C
* still fails from scratch
.option rshunt=1e12 klu

* Known state: the latch's keepers hold comp low, its tail starts at 0.3 V, and the floating sources of the disabled
* output transistors start at 0.1 V. The wells get no nodeset, because one on the pinned well
* fights the pin.
.nodeset v(comp)=0 v(xdut.xlat.comp_n)=1.2 v(xdut.xlat.dummy)=0 v(xdut.xlat.dummy_n)=1.2 v(xdut.xlat.tail)=0.3
.nodeset v(xdut.xtrm.sp)=0.1 v(xdut.xtrm.sn)=0.1 v(xdut.xtrm.scp)=0.1 v(xdut.xtrm.scn)=0.1
.nodeset v(xdut.xtrm.dfp)=0.1 v(xdut.xtrm.dfn)=0.1 v(xdut.xtrm.dcp)=0.1 v(xdut.xtrm.dcn)=0.1
.nodeset v(xdut.xtrm.da)=0.33 v(xdut.xtrm.g1)=0.35 v(xdut.xtrm.vbp2)={vdd - 0.3}
.nodeset v(xdut.outp)=0.25 v(xdut.outn)=0.25 v(xdut.xtrm.avp)=0.25 v(xdut.xtrm.avn)=0.25

.control
set num_threads=1
set offsets = ( 0.001 0.04 -0.001 -0.04 )
set pols = ( 1 1 0 0 )
let n = 1
while n <= 4
  set offset_now = $offsets[$&n]
  set pol_now = $pols[$&n]
  alterparam offset = $offset_now
  alterparam polv = $pol_now
  reset
  if $pol_now = 1
    set pin = vpinp
    set pin_resistor = rpinp
  else
    set pin = vpinn
    set pin_resistor = rpinn
  end
  alter $pin_resistor = 1

  * pin current against well drop
  * The pinned well is swept down from vdd, so every point is an open-loop solution that
  * continues from the last one. Where the pin carries no current is the closed loop's own
  * operating point.
  dc $pin 0 0.6 0.5m
  let pin_current = i($pin)
  let drop = -1
  meas dc drop when pin_current=0 cross=1
  if drop < 0
    echo "error: the pin current has no zero between vdd and vdd - 0.6 V"
    quit 1
  end
  let approach_step = drop/200
  let approach_stop = drop + approach_step/2
  set drop_now = $&drop
  set step_now = $&approach_step
  set stop_now = $&approach_stop

  * Every op starts from the solution that the analysis before it left behind, and an ac
  * analysis leaves its small-signal solution there. Each ac therefore follows a reset and a
  * sweep from vdd that ends on the pin voltage. The stop is half a step long because the
  * step is rounded when it is passed on, and a last point short of the pin voltage lets the
  * next op fail.
  reset
  alter $pin_resistor = 1
  alter $pin dc = $drop_now
  dc $pin 0 $stop_now $step_now
  let offset_mv = 1000*$offset_now
  let polarity = $pol_now
  if $pol_now = 1
    let well_v = v(holdp)[200]
  else
    let well_v = v(holdn)[200]
  end
  let pin_current_na = 1e9*i($pin)[200]
  print offset_mv polarity well_v pin_current_na

  * voltage injection
  ac dec 20 100 1g
  if $pol_now = 1
    let vx = v(wellp)
    let ix = i(vprobep)
    let forward = v(holdp)/(v(xdut.xtrm.ea_a)-v(xdut.xtrm.ea_b))
  else
    let vx = v(welln)
    let ix = i(vproben)
    let forward = v(holdn)/(v(xdut.xtrm.ea_a)-v(xdut.xtrm.ea_b))
  end
  let erramp_gain_db = db(forward[0])
  print erramp_gain_db
  set first = $curplot

  * current injection
  reset
  alter $pin_resistor = 1
  alter $pin dc = $drop_now
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=$pol_now
  alter iproben acmag=1-$pol_now
  dc $pin 0 $stop_now $step_now
  ac dec 20 100 1g
  if $pol_now = 1
    let vy = v(wellp)
    let iy = i(vprobep)
  else
    let vy = v(welln)
    let iy = i(vproben)
  end
  let vx = {$first}.vx
  let ix = {$first}.ix
  let loop_gain = -1/(1-1/(2*(ix*vy-vx*iy)+vx+iy))
  let magnitude = mag(loop_gain)
  let dc_loop_gain_db = db(magnitude[0])

  * The phase is unwrapped from the first point, where a loop of the right sign sits near 0 and
  * one with positive feedback near 180 degrees. The latter starts from -180, so that its margin
  * comes out negative however its phase turns.
  let phase_zero = 180*ph(loop_gain[0])/pi
  let phase_start = phase_zero
  if real(loop_gain[0]) < 0
    if phase_zero > 0
      let phase_start = phase_zero - 360
    end
  end
  let phase = 180*cph(loop_gain)/pi - phase_zero + phase_start

  * finite-gain share of the trim residual
  * The loop leaves offset/(1 + T), read at 100 Hz, which is below the first pole at every
  * corner. The specification gives this share 0.5 mV of the 1 mV that a trim may leave.
  let gain_residual_mv = 1000*abs($offset_now)/mag(1 + loop_gain[0])
  print dc_loop_gain_db gain_residual_mv

  * A loop whose gain stays below 1 has no crossover and so no phase margin. The case then
  * prints no margin and says so. Its gain residual is then at least half the offset, which
  * fails the residual row unless T is exactly +1. A gain above 1 that never falls to 1 below
  * 1 GHz stops the run.
  if magnitude[0] <= 1
    echo "note: loop gain below 1 at every frequency, no crossover and no phase margin"
  else
    let crossover_hz = -1
    meas ac crossover_hz when magnitude=1 fall=1
    if crossover_hz < 0
      echo "error: no crossover found"
      quit 1
    end
    meas ac phase_cross find phase when magnitude=1 fall=1
    let phase_margin_deg = 180 + phase_cross
    print crossover_hz phase_margin_deg
  end
  let n = n + 1
end
.endc
.end
