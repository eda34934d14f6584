* awasar comparator offset before and after the wake trim
.include ../cells/bias.sp
.include ../cells/comparator.sp

* The deck plays the controller: it strobes through a long detect step, takes pol from the
* last seven decisions at equal inputs, then trims, holds and strobes again.
.param tclk=4n
.param trelease=50n
.param tdetect={trelease + 100*tclk}
.param detect_clocks=120
.param tsearch={tdetect + 8*tclk}
.param tequal={tsearch + 96*tclk}
.param tdecide={tdetect + detect_clocks*tclk}
.param thold={tdecide + 300*tclk}
.param tready={thold + 2*tclk}
.param tafter={tready + 10*tclk}
.param after_clocks=150
.param tstop={tafter + after_clocks*tclk + 2*tclk}
.param before=24m
.param after=12m

* supplies rise with pd high
Vdd vdd 0 pwl(0 0 20n {vdd})
Vcm vcm_source 0 pwl(0 0 20n 0.3)
Vpd pd_source 0 pwl(0 0 20n {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpd pd_source pd 100

* strobes in the low clock phase, during detect and after ready only
Vstrobe_detect strobe_a 0 pulse(0 {vdd} {tdetect+tclk/2} 100p 100p {tclk/2-100p} {tclk} {detect_clocks})
Vstrobe_after strobe_source strobe_a pulse(0 {vdd} {tafter+tclk/2} 100p 100p {tclk/2-100p} {tclk} {after_clocks})
Rstrobe strobe_source strobe 100

* trim controls: the output stage stops one clock before the amplifier
Vtrim_amp trim_amp_source 0 pwl(0 0 {tdecide} 0 {tdecide+100p} {vdd} {thold+tclk} {vdd} {thold+tclk+100p} 0)
Rtrim_amp trim_amp_source trim_amp 100
Vtrim_drive trim_drive_source 0 pwl(0 0 {tdecide} 0 {tdecide+100p} {vdd} {thold} {vdd} {thold+100p} 0)
Rtrim_drive trim_drive_source trim_drive 100
Vpol pol_source 0 0
Rpol pol_source pol 100
Vready ready 0 pwl(0 0 {tready} 0 {tready+100p} {vdd})

* Both searches rise; the inputs are equal for the last 16 detect clocks and through the trim.
Vsearch search 0 pwl(0 0 {tsearch} 0 {tsearch+100p} {-before} {tequal} {before} {tequal+100p} 0
+ {tafter} 0 {tafter+100p} {-after} {tafter+after_clocks*tclk} {after} {tafter+after_clocks*tclk+100p} 0)
Einp inp_source vcm_source search 0 0.5
Einn inn_source vcm_source search 0 -0.5

* top-plate source: switch resistance and array capacitance
Rinp inp_source inp 100
Cinp inp 0 2p
Rinn inn_source inn 100
Cinn inn 0 2p

Xbias vdd 0 pd vbp vbn bias
Xcomparator vdd 0 inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln comparator

* next stage: eight bit cells on comp and done
Xload_comp comp 0 cparasitic c=25f $ eight bit-cell gates and wire
Xload_done done 0 cparasitic c=25f $ eight bit-cell gates and wire

.option reltol=1e-3 method=trap
.tran 1n {tstop}
.save v(vdd) v(strobe) v(comp) v(inp_source) v(inn_source) v(ready) v(pol) v(wellp) v(welln)

.control
* Control lines take no parameters: 930 ns is tdecide and 902 ns is seven clocks before it.
stop when time = 930n
run
* comp holds each decision for a clock, so its mean over the last seven is the majority
meas tran detect_mean avg v(comp) from=902n to=930n
meas tran supply find v(vdd) at=925n
let pol_level = supply * (detect_mean gt supply/2)
alter vpol dc = $&pol_level
resume
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(vdd) v(strobe) v(comp) v(inp_source) v(inn_source) v(ready) v(pol) v(wellp) v(welln)
.endc
.end
