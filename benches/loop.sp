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

.option rshunt=1e12

* Known state for the operating point: the latch's keepers hold comp low, the selected well
* starts near its trimmed level and the other at vdd.
.nodeset v(comp)=0 v(xdut.xlat.comp_n)=1.2 v(xdut.xlat.dummy)=0 v(xdut.xlat.dummy_n)=1.2
.nodeset v(holdp)={vdd - polv*(0.01 + 7*abs(offset))}
.nodeset v(wellp)={vdd - polv*(0.01 + 7*abs(offset))}
.nodeset v(holdn)={vdd - (1-polv)*(0.01 + 7*abs(offset))}
.nodeset v(welln)={vdd - (1-polv)*(0.01 + 7*abs(offset))}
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
  op
  let offset_mv = 1000*$offset_now
  let polarity = $pol_now
  if $pol_now = 1
    let well_v = v(holdp)
  else
    let well_v = v(holdn)
  end
  print offset_mv polarity well_v

  * voltage injection
  alter vprobep acmag=$pol_now
  alter vproben acmag=1-$pol_now
  alter iprobep acmag=0
  alter iproben acmag=0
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
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=$pol_now
  alter iproben acmag=1-$pol_now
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
  let phase = 180*ph(loop_gain)/pi
  let dc_loop_gain_db = db(magnitude[0])
  print dc_loop_gain_db
  * Near vdd the output stage is in triode and the loop gain can stay below 1, so the
  * margin is measured only where there is a crossover.
  if magnitude[0] > 1
    meas ac crossover_hz when magnitude=1 fall=1
    meas ac phase_cross find phase when magnitude=1 fall=1
    let phase_margin_deg = 180 + phase_cross
    print crossover_hz phase_margin_deg
  else
    echo "loop gain below 1 at every frequency, no crossover"
  end
  let n = n + 1
end
.endc
.end
