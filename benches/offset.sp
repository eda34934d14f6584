* awasar comparator offset before and after the wake trim
.include ../cells/bias.sp
.include ../cells/clkgen.sp
.include ../cells/comparator.sp
.include ../build/cosim/controller_long_detect.inc

.param tclk=4n
.param trelease=50n
* the controller is built with 120 detect clocks: 8 idle, 96 of search, 16 at equal inputs
.param tdetect={trelease + 103*tclk}
.param tsearch={tdetect + 8*tclk}
.param tequal={tsearch + 96*tclk}
* ready after 300 trim and 2 hold clocks, then a slower search over 150 clocks
.param tready={tdetect + 422*tclk}
.param tafter={tready + 10*tclk}
.param tstop={tafter + 150*tclk + 4*tclk}
.param before=24m
.param after=12m

* supplies
Vdd vdd 0 {vdd}
Vcm vcm_source 0 0.3

* clock and power-down
Vclk clk_source 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpd pd_source pd 50

* Both searches rise; the inputs are equal for the last 16 detect clocks and through the trim.
Vsearch search 0 pwl(0 0 {tsearch} 0 {tsearch+100p} {-before} {tequal} {before} {tequal+100p} 0
+ {tafter} 0 {tafter+100p} {-after} {tafter+150*tclk} {after} {tafter+150*tclk+100p} 0)
Einp inp_source vcm_source search 0 0.5
Einn inn_source vcm_source search 0 -0.5

* top-plate source: switch resistance and array capacitance
Rinp inp_source inp 100
Cinp inp 0 2p
Rinn inn_source inn 100
Cinn inn 0 2p

Xbias vdd 0 pd vbp vbn bias
Xclkgen vdd 0 clk pd sample strobe_en clk_core strobe sample_e sample_eb sample_l sample_lb clkgen
Xcomparator vdd 0 inp inn vbp vbn strobe pol trim_amp trim_drive pd comp done wellp welln comparator
Xcontroller vdd 0 clk_core pd comp 0 0 0 0 0 0 0 0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid ready sample strobe_en
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 trim_amp trim_drive pol controller_long_detect

* next stages: eight bit cells on comp and done, sampling phases with the array's switches
Xload_comp comp 0 cparasitic c=25f $ eight bit-cell gates and wire
Xload_done done 0 cparasitic c=25f $ eight bit-cell gates and wire
Xload_sample_e sample_e 0 cparasitic c=30f $ top-plate switches
Xload_sample_eb sample_eb 0 cparasitic c=30f $ top-plate switches
Xload_sample_l sample_l 0 cparasitic c=300f $ sampling gates
Xload_sample_lb sample_lb 0 cparasitic c=300f $ sampling gates

.tran 100p {tstop}
.save v(vdd) v(strobe) v(comp) v(inp_source) v(inn_source) v(ready) v(pol) v(wellp) v(welln)

.control
run
linearize v(vdd) v(strobe) v(comp) v(inp_source) v(inn_source) v(ready) v(pol) v(wellp) v(welln)
set wr_singlescale
set wr_vecnames
wrdata offset.txt v(vdd) v(strobe) v(comp) v(inp_source) v(inn_source) v(ready) v(pol) v(wellp) v(welln)
.endc
.end
