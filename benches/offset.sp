* awasar comparator offset before and after the wake trim
.include ../cells/bias.sp
.include ../cells/comparator.sp

* The deck plays the controller. It finds the untrimmed trip point by a successive-approximation
* search early in a long detect step, holds the inputs equal for the last 8 detect clocks, as the
* controller's detect step does, takes pol from the last seven of them, then trims, holds and
* searches again after ready. Ten steps end within 24 uV, and every strobe costs about a
* hundred time points.
.param tclk=4n
.param trelease=50n
* the wake counts repeat the controller's parameters, with a longer detect step
.param bias_clocks=64 trim_clocks=250
.param search_clocks=10
.param tdetect={trelease + (2 + bias_clocks)*tclk}
.param detect_clocks={search_clocks + 8}
.param tdecide={tdetect + detect_clocks*tclk}
.param thold={tdecide + trim_clocks*tclk}
.param tready={thold + 2*tclk}
.param tafter={tready + 2*tclk}
.param tstop={tafter + search_clocks*tclk + 2*tclk}
.csparam tclk={tclk}
.csparam tdetect={tdetect}
.csparam tdecide={tdecide}
.csparam tvote={tdecide - 7*tclk}
.csparam tafter={tafter}
.csparam tstop={tstop}

* supplies rise with pd high
Vdd vdd 0 pwl(0 0 20n {vdd})
Vcm vcm_source 0 pwl(0 0 20n 0.3)
Vpd pd_source 0 pwl(0 0 20n {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpd pd_source pd 100

* strobes in the low clock phase, during detect and after ready only
Vstrobe_detect strobe_a 0 pulse(0 {vdd} {tdetect+tclk/2} 100p 100p {tclk/2-100p} {tclk} {detect_clocks})
Vstrobe_after strobe_source strobe_a pulse(0 {vdd} {tafter+tclk/2} 100p 100p {tclk/2-100p} {tclk} {search_clocks})
Rstrobe strobe_source strobe 100

* trim controls: the output stage stops one clock before the amplifier
Vtrim_amp trim_amp_source 0 pwl(0 0 {tdecide} 0 {tdecide+100p} {vdd} {thold+tclk} {vdd} {thold+tclk+100p} 0)
Rtrim_amp trim_amp_source trim_amp 100
Vtrim_drive trim_drive_source 0 pwl(0 0 {tdecide} 0 {tdecide+100p} {vdd} {thold} {vdd} {thold+100p} 0)
Rtrim_drive trim_drive_source trim_drive 100
Vpol pol_source 0 0
Rpol pol_source pol 100
Vready ready 0 pwl(0 0 {tready} 0 {tready+100p} {vdd})

* differential input, set by the searches between strobes
Vsearch search 0 0
Einp inp_source vcm_source search 0 0.5
Einn inn_source vcm_source search 0 -0.5

* top-plate source: switch resistance and array capacitance
Rinp inp_source inp 100
Cinp inp 0 2p
Rinn inn_source inn 100
Cinn inn 0 2p

Xbias vdd 0 pd vbp vbn bias
Xcomparator vdd 0 inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln wellp welln comparator

* next stage: eight bit cells on comp and done
Xload_comp comp 0 cparasitic c=25f $ eight bit-cell gates and wire
Xload_done done 0 cparasitic c=25f $ eight bit-cell gates and wire

* At reltol 1e-3 the trip points of ten ff_hot samples on the extracted core moved by up to 1.7 mV
* (untrimmed) and 1.3 mV (trimmed) against 1e-4, while 1e-5 agreed with 1e-4 within 0.04 mV in
* the two samples that moved most, so the searches keep 1e-4
.option reltol=1e-4 method=trap
.tran 1n {tstop}
.save v(vdd) v(strobe) v(comp) v(pol) v(wellp) v(welln)

.control
set num_threads=1

* Each step sets the input on a rising clock edge, half a period before its strobe, and reads
* the held decision on the next edge. comp = 1 puts the trip point below the input.
let failed = 0
let search_start = tdetect
let search_range = 48m
let untrimmed = 0
let trimmed = 0
let pass = 0
repeat 2
  let guess = 0
  let step = search_range/2
  let k = 0
  stop when time = $&search_start
  if pass = 0
    run
  else
    resume
  end
  repeat 10
    alter vsearch dc = $&guess
    let t_read = search_start + (k + 1)*tclk
    stop when time = $&t_read
    resume
    let last = length(v(comp)) - 1
    let level = v(comp)[last]/v(vdd)[last]
    if level gt 0.2
      if level lt 0.8
        echo "Error: offset search step $&k left comp at $&level of vdd"
        let failed = 1
      end
    end
    if level gt 0.5
      let guess = guess - step
    else
      let guess = guess + step
    end
    let step = step/2
    let k = k + 1
  end
  if abs(guess) gt search_range - 4*step
    echo "Error: offset search ended at $&guess V, at the edge of its range"
    let failed = 1
  end
  if pass = 0
    let untrimmed = guess

    * equal inputs for the vote, then pol from the last seven decisions
    alter vsearch dc = 0
    stop when time = $&tdecide
    resume
    meas tran detect_mean avg v(comp) from=$&tvote to=$&tdecide
    meas tran supply find v(vdd) at=$&tvote
    let pol_level = supply * (detect_mean gt supply/2)
    alter vpol dc = $&pol_level
    let search_start = tafter
    let search_range = 16m
  else
    let trimmed = guess
  end
  let pass = pass + 1
end
resume

if failed = 0
  let untrimmed_mv = 1000*untrimmed
  let trimmed_mv = 1000*trimmed
  let pol_selected = pol_level gt supply/2
  print untrimmed_mv trimmed_mv pol_selected
end
.endc
.end
