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

* Coarse phase as a test condition: 1 ohm from the fine timer's ramp to vss holds the timer off,
* so the averagers stay bypassed and the coarse stages stay on. At 1e15 ohm it is open. The
* coarse cases also pin the other well at vdd, where the coarse phase starts it, because that
* well is outside the loop and its reference copy outpulls its load at ff_hot and 0 C.
Rfine xdut.xtrm.fine_ramp fine_hold 1e15
Vfine fine_hold 0 0

* KLU, because with the default solver the first pinned point at -40 mV, ss_cold 1.08 V 0 C
* still fails from scratch
.option rshunt=1e12 klu

* Known state: the latch's keepers hold comp low and the floating sources of the disabled output
* transistors start at 0.1 V. Before every ac the control block moves each nodeset to the swept
* solution. The ac's operating point lands there only when the bias generator, both wells and
* the logic are among them, because the pinned loop has other solutions nearby.
* starting values
.param start_comp=0 start_comp_n=1.2 start_dummy=0 start_dummy_n=1.2 start_outp=0.25
.param start_outn=0.25 start_avp=0.25 start_avn=0.25 start_ea_a=0.25 start_ea_b=0.25
.param start_da=0.33 start_g1=0.35 start_sp=0.1 start_sn=0.1 start_scp=0.1 start_scn=0.1
.param start_dfp=0.1 start_dfn=0.1 start_dcp=0.1 start_dcn=0.1 start_vbp2={vdd - 0.3}
.param start_vbp=0.58 start_vbn=0.55 start_holdp={vdd} start_holdn={vdd} start_wellp={vdd}
.param start_welln={vdd} start_latch_tail=0.3 start_latch_tail2={vdd - 0.13}
.param start_preamp_tail={vdd - 0.44} start_tail={vdd - 0.3} start_vdde={vdd} start_dam=0.1
.param start_g1m=0.1 start_sap=0.25 start_san=0.25 start_gpp={vdd - 0.4} start_gpn={vdd - 0.4}
.param start_gcp={vdd} start_gcn={vdd} start_loadp={vdd} start_loadn={vdd}
.param start_pullp=0.5 start_pulln=0.5
.param start_csr={vdd - 0.3} start_floor=0.6 start_vfg=0.1 start_bias_pdb={vdd}
.param start_bias_gate=0.37 start_bias_source=0.07 start_bias_sense=0.8 start_bias_supply={vdd}
.param start_ennc=0 start_released_b=0 start_released={vdd} start_fine={vdd} start_fine_b=0
.param start_ea={vdd} start_trackb=0 start_track={vdd} start_coarse_b={vdd} start_coarse=0
.param start_enpc=0 start_enpcb={vdd} start_enncb={vdd} start_drive_b=0 start_drive={vdd}
.param start_polb={(1 - polv)*vdd} start_eab=0 start_hold_off={vdd} start_trim_amp_b=0
.param start_kick_sink=0 start_kick=0 start_enp={polv*vdd} start_enn={(1 - polv)*vdd}
.param start_enpb={(1 - polv)*vdd} start_ennb={polv*vdd} start_waiting=0 start_ramp={vdd}
.param start_fine_ramp={vdd} start_trim_drive_b=0 start_settled={vdd} start_settled_b=0
.param start_bypass=0 start_latch_clock=0 start_latch_clock_b={vdd} start_latch_set=0
.param start_latch_set_b={vdd} start_latch_clear=0 start_latch_clear_b={vdd}
.param start_latch_qa={vdd} start_latch_qb={vdd} start_latch_da=0 start_latch_db=0
.param start_latch_ga=0 start_latch_gb=0 start_done=0
* present values, moved by the control block
.param nodeset_comp={start_comp} nodeset_comp_n={start_comp_n} nodeset_dummy={start_dummy}
.param nodeset_dummy_n={start_dummy_n} nodeset_outp={start_outp} nodeset_outn={start_outn}
.param nodeset_avp={start_avp} nodeset_avn={start_avn} nodeset_ea_a={start_ea_a}
.param nodeset_ea_b={start_ea_b} nodeset_da={start_da} nodeset_g1={start_g1}
.param nodeset_sp={start_sp} nodeset_sn={start_sn} nodeset_scp={start_scp}
.param nodeset_scn={start_scn} nodeset_dfp={start_dfp} nodeset_dfn={start_dfn}
.param nodeset_dcp={start_dcp} nodeset_dcn={start_dcn} nodeset_vbp2={start_vbp2}
.param nodeset_vbp={start_vbp} nodeset_vbn={start_vbn} nodeset_holdp={start_holdp}
.param nodeset_holdn={start_holdn} nodeset_wellp={start_wellp} nodeset_welln={start_welln}
.param nodeset_latch_tail={start_latch_tail} nodeset_latch_tail2={start_latch_tail2}
.param nodeset_preamp_tail={start_preamp_tail} nodeset_tail={start_tail}
.param nodeset_vdde={start_vdde} nodeset_dam={start_dam} nodeset_g1m={start_g1m}
.param nodeset_sap={start_sap} nodeset_san={start_san} nodeset_gpp={start_gpp}
.param nodeset_gpn={start_gpn} nodeset_gcp={start_gcp} nodeset_gcn={start_gcn}
.param nodeset_loadp={start_loadp} nodeset_loadn={start_loadn} nodeset_csr={start_csr}
.param nodeset_pullp={start_pullp} nodeset_pulln={start_pulln}
.param nodeset_floor={start_floor} nodeset_vfg={start_vfg} nodeset_bias_pdb={start_bias_pdb}
.param nodeset_bias_gate={start_bias_gate} nodeset_bias_source={start_bias_source}
.param nodeset_bias_sense={start_bias_sense} nodeset_bias_supply={start_bias_supply}
.param nodeset_ennc={start_ennc} nodeset_released_b={start_released_b}
.param nodeset_released={start_released} nodeset_fine={start_fine}
.param nodeset_fine_b={start_fine_b} nodeset_ea={start_ea} nodeset_trackb={start_trackb}
.param nodeset_track={start_track} nodeset_coarse_b={start_coarse_b}
.param nodeset_coarse={start_coarse} nodeset_enpc={start_enpc} nodeset_enpcb={start_enpcb}
.param nodeset_enncb={start_enncb} nodeset_drive_b={start_drive_b} nodeset_drive={start_drive}
.param nodeset_polb={start_polb} nodeset_eab={start_eab} nodeset_hold_off={start_hold_off}
.param nodeset_trim_amp_b={start_trim_amp_b} nodeset_kick_sink={start_kick_sink}
.param nodeset_kick={start_kick} nodeset_enp={start_enp} nodeset_enn={start_enn}
.param nodeset_enpb={start_enpb} nodeset_ennb={start_ennb} nodeset_waiting={start_waiting}
.param nodeset_ramp={start_ramp} nodeset_fine_ramp={start_fine_ramp}
.param nodeset_trim_drive_b={start_trim_drive_b} nodeset_settled={start_settled}
.param nodeset_settled_b={start_settled_b} nodeset_bypass={start_bypass}
.param nodeset_latch_clock={start_latch_clock} nodeset_latch_clock_b={start_latch_clock_b}
.param nodeset_latch_set={start_latch_set} nodeset_latch_set_b={start_latch_set_b}
.param nodeset_latch_clear={start_latch_clear} nodeset_latch_clear_b={start_latch_clear_b}
.param nodeset_latch_qa={start_latch_qa} nodeset_latch_qb={start_latch_qb}
.param nodeset_latch_da={start_latch_da} nodeset_latch_db={start_latch_db}
.param nodeset_latch_ga={start_latch_ga} nodeset_latch_gb={start_latch_gb}
.param nodeset_done={start_done}
.nodeset v(comp)={nodeset_comp} v(xdut.xlat.comp_n)={nodeset_comp_n}
.nodeset v(xdut.xlat.dummy)={nodeset_dummy} v(xdut.xlat.dummy_n)={nodeset_dummy_n}
.nodeset v(xdut.outp)={nodeset_outp} v(xdut.outn)={nodeset_outn} v(xdut.xtrm.avp)={nodeset_avp}
.nodeset v(xdut.xtrm.avn)={nodeset_avn} v(xdut.xtrm.ea_a)={nodeset_ea_a}
.nodeset v(xdut.xtrm.ea_b)={nodeset_ea_b} v(xdut.xtrm.da)={nodeset_da}
.nodeset v(xdut.xtrm.g1)={nodeset_g1} v(xdut.xtrm.sp)={nodeset_sp} v(xdut.xtrm.sn)={nodeset_sn}
.nodeset v(xdut.xtrm.scp)={nodeset_scp} v(xdut.xtrm.scn)={nodeset_scn}
.nodeset v(xdut.xtrm.dfp)={nodeset_dfp} v(xdut.xtrm.dfn)={nodeset_dfn}
.nodeset v(xdut.xtrm.dcp)={nodeset_dcp} v(xdut.xtrm.dcn)={nodeset_dcn}
.nodeset v(xdut.xtrm.vbp2)={nodeset_vbp2} v(vbp)={nodeset_vbp} v(vbn)={nodeset_vbn}
.nodeset v(holdp)={nodeset_holdp} v(holdn)={nodeset_holdn} v(wellp)={nodeset_wellp}
.nodeset v(welln)={nodeset_welln} v(xdut.xlat.tail)={nodeset_latch_tail}
.nodeset v(xdut.xlat.tail2)={nodeset_latch_tail2} v(xdut.xpre.tail)={nodeset_preamp_tail}
.nodeset v(xdut.xtrm.tail)={nodeset_tail} v(xdut.xtrm.vdde)={nodeset_vdde}
.nodeset v(xdut.xtrm.dam)={nodeset_dam} v(xdut.xtrm.g1m)={nodeset_g1m}
.nodeset v(xdut.xtrm.sap)={nodeset_sap} v(xdut.xtrm.san)={nodeset_san}
.nodeset v(xdut.xtrm.gpp)={nodeset_gpp} v(xdut.xtrm.gpn)={nodeset_gpn}
.nodeset v(xdut.xtrm.gcp)={nodeset_gcp} v(xdut.xtrm.gcn)={nodeset_gcn}
.nodeset v(xdut.xtrm.loadp)={nodeset_loadp} v(xdut.xtrm.loadn)={nodeset_loadn}
.nodeset v(xdut.xtrm.pullp)={nodeset_pullp} v(xdut.xtrm.pulln)={nodeset_pulln}
.nodeset v(xdut.xtrm.csr)={nodeset_csr} v(xdut.xtrm.floor)={nodeset_floor}
.nodeset v(xdut.xtrm.vfg)={nodeset_vfg} v(xbias.pdb)={nodeset_bias_pdb}
.nodeset v(xbias.gate)={nodeset_bias_gate} v(xbias.source)={nodeset_bias_source}
.nodeset v(xbias.sense)={nodeset_bias_sense} v(xbias.sense_supply)={nodeset_bias_supply}
.nodeset v(xdut.xtrm.ennc)={nodeset_ennc} v(xdut.xtrm.released_b)={nodeset_released_b}
.nodeset v(xdut.xtrm.released)={nodeset_released} v(xdut.xtrm.fine)={nodeset_fine}
.nodeset v(xdut.xtrm.fine_b)={nodeset_fine_b} v(xdut.xtrm.ea)={nodeset_ea}
.nodeset v(xdut.xtrm.trackb)={nodeset_trackb} v(xdut.xtrm.track)={nodeset_track}
.nodeset v(xdut.xtrm.coarse_b)={nodeset_coarse_b} v(xdut.xtrm.coarse)={nodeset_coarse}
.nodeset v(xdut.xtrm.enpc)={nodeset_enpc} v(xdut.xtrm.enpcb)={nodeset_enpcb}
.nodeset v(xdut.xtrm.enncb)={nodeset_enncb} v(xdut.xtrm.drive_b)={nodeset_drive_b}
.nodeset v(xdut.xtrm.drive)={nodeset_drive} v(xdut.xtrm.polb)={nodeset_polb}
.nodeset v(xdut.xtrm.eab)={nodeset_eab} v(xdut.xtrm.hold_off)={nodeset_hold_off}
.nodeset v(xdut.xtrm.trim_amp_b)={nodeset_trim_amp_b}
.nodeset v(xdut.xtrm.kick_sink)={nodeset_kick_sink} v(xdut.xtrm.kick)={nodeset_kick}
.nodeset v(xdut.xtrm.enp)={nodeset_enp} v(xdut.xtrm.enn)={nodeset_enn}
.nodeset v(xdut.xtrm.enpb)={nodeset_enpb} v(xdut.xtrm.ennb)={nodeset_ennb}
.nodeset v(xdut.xtrm.waiting)={nodeset_waiting} v(xdut.xtrm.ramp)={nodeset_ramp}
.nodeset v(xdut.xtrm.fine_ramp)={nodeset_fine_ramp}
.nodeset v(xdut.xtrm.trim_drive_b)={nodeset_trim_drive_b}
.nodeset v(xdut.xtrm.settled)={nodeset_settled} v(xdut.xtrm.settled_b)={nodeset_settled_b}
.nodeset v(xdut.xtrm.bypass)={nodeset_bypass} v(xdut.xlat.clock)={nodeset_latch_clock}
.nodeset v(xdut.xlat.clock_b)={nodeset_latch_clock_b} v(xdut.xlat.set)={nodeset_latch_set}
.nodeset v(xdut.xlat.set_b)={nodeset_latch_set_b} v(xdut.xlat.clear)={nodeset_latch_clear}
.nodeset v(xdut.xlat.clear_b)={nodeset_latch_clear_b} v(xdut.xlat.qa)={nodeset_latch_qa}
.nodeset v(xdut.xlat.qb)={nodeset_latch_qb} v(xdut.xlat.da)={nodeset_latch_da}
.nodeset v(xdut.xlat.db)={nodeset_latch_db} v(xdut.xlat.ga)={nodeset_latch_ga}
.nodeset v(xdut.xlat.gb)={nodeset_latch_gb} v(done)={nodeset_done}

* The ac keeps its operating point as a plot of its own, which the control block compares
* with the swept solution.
.option keepopinfo

.control
set num_threads=1
* The last two cases hold the fine timer off and measure the coarse phase's loop at full trim.
set offsets = ( 0.001 0.04 -0.001 -0.04 0.04 -0.04 )
set pols = ( 1 1 0 0 1 0 )
set coarse_cases = ( 0 0 0 0 1 1 )

* nodes moved to the swept solution
set nodeset_names = ( comp comp_n dummy dummy_n outp outn avp avn ea_a ea_b da g1 sp sn scp scn dfp dfn dcp dcn
+ vbp2 vbp vbn holdp holdn wellp welln latch_tail latch_tail2 preamp_tail tail vdde dam g1m sap
+ san gpp gpn gcp gcn loadp loadn pullp pulln csr floor vfg bias_pdb bias_gate bias_source bias_sense
+ bias_supply ennc released_b released fine fine_b ea trackb track coarse_b coarse enpc enpcb
+ enncb drive_b drive polb eab hold_off trim_amp_b kick_sink kick enp enn enpb ennb waiting
+ ramp fine_ramp trim_drive_b settled settled_b bypass latch_clock latch_clock_b latch_set
+ latch_set_b latch_clear latch_clear_b latch_qa latch_qb latch_da latch_db latch_ga latch_gb
+ done )
set nodeset_nodes = ( comp xdut.xlat.comp_n xdut.xlat.dummy xdut.xlat.dummy_n xdut.outp xdut.outn xdut.xtrm.avp
+ xdut.xtrm.avn xdut.xtrm.ea_a xdut.xtrm.ea_b xdut.xtrm.da xdut.xtrm.g1 xdut.xtrm.sp
+ xdut.xtrm.sn xdut.xtrm.scp xdut.xtrm.scn xdut.xtrm.dfp xdut.xtrm.dfn xdut.xtrm.dcp
+ xdut.xtrm.dcn xdut.xtrm.vbp2 vbp vbn holdp holdn wellp welln xdut.xlat.tail xdut.xlat.tail2
+ xdut.xpre.tail xdut.xtrm.tail xdut.xtrm.vdde xdut.xtrm.dam xdut.xtrm.g1m xdut.xtrm.sap
+ xdut.xtrm.san xdut.xtrm.gpp xdut.xtrm.gpn xdut.xtrm.gcp xdut.xtrm.gcn xdut.xtrm.loadp
+ xdut.xtrm.loadn xdut.xtrm.pullp xdut.xtrm.pulln xdut.xtrm.csr xdut.xtrm.floor xdut.xtrm.vfg xbias.pdb xbias.gate xbias.source
+ xbias.sense xbias.sense_supply xdut.xtrm.ennc xdut.xtrm.released_b xdut.xtrm.released
+ xdut.xtrm.fine xdut.xtrm.fine_b xdut.xtrm.ea xdut.xtrm.trackb xdut.xtrm.track
+ xdut.xtrm.coarse_b xdut.xtrm.coarse xdut.xtrm.enpc xdut.xtrm.enpcb xdut.xtrm.enncb
+ xdut.xtrm.drive_b xdut.xtrm.drive xdut.xtrm.polb xdut.xtrm.eab xdut.xtrm.hold_off
+ xdut.xtrm.trim_amp_b xdut.xtrm.kick_sink xdut.xtrm.kick xdut.xtrm.enp xdut.xtrm.enn
+ xdut.xtrm.enpb xdut.xtrm.ennb xdut.xtrm.waiting xdut.xtrm.ramp xdut.xtrm.fine_ramp
+ xdut.xtrm.trim_drive_b xdut.xtrm.settled xdut.xtrm.settled_b xdut.xtrm.bypass xdut.xlat.clock
+ xdut.xlat.clock_b xdut.xlat.set xdut.xlat.set_b xdut.xlat.clear xdut.xlat.clear_b
+ xdut.xlat.qa xdut.xlat.qb xdut.xlat.da xdut.xlat.db xdut.xlat.ga xdut.xlat.gb done )
let n = 1
while n <= 6
  set offset_now = $offsets[$&n]
  set pol_now = $pols[$&n]
  set coarse_now = $coarse_cases[$&n]
  alterparam offset = $offset_now
  alterparam polv = $pol_now
  let k = 1
  while k <= 97
    alterparam nodeset_$nodeset_names[$&k] = {start_$nodeset_names[$&k]}
    let k = k + 1
  end

  * the coarse phase's logic levels
  if $coarse_now = 1
    set fine_resistance = 1
    alterparam nodeset_fine_ramp = 0
    alterparam nodeset_fine = 0
    alterparam nodeset_fine_b = {vdd}
    alterparam nodeset_bypass = {vdd}
    alterparam nodeset_coarse = {vdd}
    alterparam nodeset_coarse_b = 0
    alterparam nodeset_enpc = {polv*vdd}
    alterparam nodeset_enpcb = {(1 - polv)*vdd}
    alterparam nodeset_ennc = {(1 - polv)*vdd}
    alterparam nodeset_enncb = {polv*vdd}
  else
    set fine_resistance = 1e15
  end
  reset
  alter rfine = $fine_resistance
  if $pol_now = 1
    set pin = vpinp
    set pin_resistor = rpinp
    set other_resistor = rpinn
    set hold = holdp
  else
    set pin = vpinn
    set pin_resistor = rpinn
    set other_resistor = rpinp
    set hold = holdn
  end
  alter $pin_resistor = 1
  alter $other_resistor = $fine_resistance

  * pin current against well drop
  * The pinned well is swept down from vdd, so every point is an open-loop solution that
  * continues from the last one. Where the pin carries no current is the closed loop's own
  * operating point.
  dc $pin 0 0.6 0.5m
  let pin_current = i($pin)
  let drop = -1
  meas dc drop when pin_current=0 cross=1

  * The coarse stage's load may outpull it at every well level, or the reverse, so the coarse
  * phase can lack an operating point. The case then prints no margin, which fails its row.
  if drop < 0
    if $coarse_now = 1
      echo "note: the coarse phase has no operating point between vdd and vdd - 0.6 V, so no margin"
      let n = n + 1
      continue
    end
    echo "error: the pin current has no zero between vdd and vdd - 0.6 V"
    quit 1
  end
  let approach_step = drop/200
  let approach_stop = drop + approach_step/2
  set drop_now = $&drop
  set step_now = $&approach_step
  set stop_now = $&approach_stop

  * The ac's own operating point starts from the nodesets and not from the sweep, and at
  * 65 dB of open-loop gain it can land on another solution. The swept solution at the pin
  * voltage therefore becomes the nodesets of both acs, and each ac's kept operating point
  * is checked against it. The stop is half a step long because the step is rounded when it
  * is passed on.
  * A transient fallback at the first point of a sweep leaves the pinning inductor with mV
  * across it for the rest of that sweep, so the long approach is followed by ten steps that
  * start from its nodesets, and their last point is the one the acs use.
  let settle_from = drop - 10*approach_step
  set settle_now = $&settle_from
  foreach sweep_from 0 $settle_now
    reset
    alter rfine = $fine_resistance
    alter $pin_resistor = 1
    alter $other_resistor = $fine_resistance
    alter $pin dc = $drop_now
    dc $pin $sweep_from $stop_now $step_now
    let last = length(i($pin)) - 1
    let k = 1
    while k <= 97
      let swept = v($nodeset_nodes[$&k])[$&last]
      set value = $&swept
      alterparam nodeset_$nodeset_names[$&k] = $value
      let k = k + 1
    end
  end
  let offset_mv = 1000*$offset_now
  let polarity = $pol_now
  let well_v = v($hold)[$&last]
  let pin_current_na = 1e9*i($pin)[$&last]
  print offset_mv polarity well_v pin_current_na
  set well_level = $&well_v
  let swept = v(xdut.xtrm.g1)[$&last]
  set g1_level = $&swept
  let swept = v(xdut.xtrm.da)[$&last]
  set da_level = $&swept

  * voltage injection
  reset
  alter rfine = $fine_resistance
  alter $pin_resistor = 1
  alter $other_resistor = $fine_resistance
  alter $pin dc = $drop_now
  ac dec 20 100 1g
  set first = $curplot
  setplot previous
  let op_error = abs(v($hold) - $well_level) + abs(v(xdut.xtrm.g1) - $g1_level) + abs(v(xdut.xtrm.da) - $da_level)
  set op_error_now = $&op_error
  echo "voltage injection: the ac's operating point is $op_error_now V from the swept one"
  if op_error > 1e-3
    echo "error: the ac's operating point is not the swept solution"
    quit 1
  end
  setplot $first
  if $pol_now = 1
    let vx = v(wellp)
    let ix = i(vprobep)
  else
    let vx = v(welln)
    let ix = i(vproben)
  end
  let forward = v($hold)/(v(xdut.xtrm.ea_a)-v(xdut.xtrm.ea_b))
  let erramp_gain_db = db(forward[0])
  if $coarse_now = 0
    print erramp_gain_db
  end

  * current injection
  reset
  alter rfine = $fine_resistance
  alter $pin_resistor = 1
  alter $other_resistor = $fine_resistance
  alter $pin dc = $drop_now
  alter vprobep acmag=0
  alter vproben acmag=0
  alter iprobep acmag=$pol_now
  alter iproben acmag=1-$pol_now
  ac dec 20 100 1g
  set second = $curplot
  setplot previous
  let op_error = abs(v($hold) - $well_level) + abs(v(xdut.xtrm.g1) - $g1_level) + abs(v(xdut.xtrm.da) - $da_level)
  set op_error_now = $&op_error
  echo "current injection: the ac's operating point is $op_error_now V from the swept one"
  if op_error > 1e-3
    echo "error: the ac's operating point is not the swept solution"
    quit 1
  end
  setplot $second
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
  * The coarse phase leaves no residual of its own, since the fine phase follows it.
  if $coarse_now = 0
    let gain_residual_mv = 1000*abs($offset_now)/mag(1 + loop_gain[0])
    print dc_loop_gain_db gain_residual_mv
  else
    let coarse_dc_loop_gain_db = dc_loop_gain_db
    print coarse_dc_loop_gain_db
  end

  * A loop whose gain stays below 1 has no crossover and so no phase margin. The case then
  * prints no margin and says so. Its gain residual is then at least half the offset, which
  * fails the residual row unless T is exactly +1. A gain above 1 that never falls to 1 below
  * 1 GHz stops the run.
  * A coarse case without a crossover prints no margin either, and so fails its row.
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
    if $coarse_now = 0
      let phase_margin_deg = 180 + phase_cross
      print crossover_hz phase_margin_deg
    else
      let coarse_crossover_hz = crossover_hz
      let coarse_phase_margin_deg = 180 + phase_cross
      print coarse_crossover_hz coarse_phase_margin_deg
    end
  end
  let n = n + 1
end
.endc
.end
