* loop: body-trim loop gain with a Tian probe in the selected well

.param offset=1m polv=1

* supplies and bias
Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd vbp vbn bias

* inputs at vcm with the offset in series with inp
Vcm cm 0 0.3
Vos shifted cm {offset}
Rinp shifted inp 100
Rinn cm inn 100
XWI1 inp 0 cparasitic c=20f
XWI2 inn 0 cparasitic c=20f

* controls held in the trim state
Vpol pol_s 0 {polv*vdd}
Rpol pol_s pol 100
Vta trim_amp_s 0 {vdd}
Rta trim_amp_s trim_amp 100
Vtd trim_drive_s 0 {vdd}
Rtd trim_drive_s trim_drive 100
Vst strobe_s 0 0
Rst strobe_s strobe 100

* the comparator's three blocks wired as in the cell, with the wells split for the probes
XPRE vdd 0 inp inn vbp wellp_load welln_load outp outn comparator_preamp
XLAT vdd 0 outp outn strobe comp done comparator_latch
XTRM vdd 0 inp inn outp outn vbp vbn pol trim_amp trim_drive pd wellp welln comparator_trim
XLC comp 0 cparasitic c=12f
XLD done 0 cparasitic c=12f

* the whole cell, powered down: signoff brings in a cell's netlist only for an instance of it
Xparked vdd 0 cm cm vdd 0 0 0 0 0 vdd parked_comp parked_done parked_wellp parked_welln comparator

* Tian probes, only the selected one is excited
Vprobep wellp_load wellp dc 0 ac {polv}
Iprobep 0 wellp_load dc 0 ac 0
Vproben welln_load welln dc 0 ac {1-polv}
Iproben 0 welln_load dc 0 ac 0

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
  print offset_mv

  * voltage injection
  alter vprobep acmag=$pol_now
  alter vproben acmag=1-$pol_now
  alter iprobep acmag=0
  alter iproben acmag=0
  ac dec 20 100 1g
  if $pol_now = 1
    let vx = v(wellp_load)
    let ix = i(vprobep)
    let forward = v(wellp)/(v(xtrm.ea_a)-v(xtrm.ea_b))
  else
    let vx = v(welln_load)
    let ix = i(vproben)
    let forward = v(welln)/(v(xtrm.ea_a)-v(xtrm.ea_b))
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
    let vy = v(wellp_load)
    let iy = i(vprobep)
  else
    let vy = v(welln_load)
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
    print phase_margin_deg
  else
    echo "loop gain below 1 at every frequency, no crossover"
  end
  let n = n + 1
end
.endc
.end
