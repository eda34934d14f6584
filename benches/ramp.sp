* awasar ramp: wake from power-down, a first code at mid-scale, then a 16-step full-scale DC ramp
.include ../cells/adc.sp
.include controller.inc

.param fclk=250e6
.param tclk={1/fclk}
.param tconv={10*tclk}
.param lsb={1.2/256}
.param trelease=50n
* first sampling clock after release, clock gate, reset synchroniser and the wake; the counts
* repeat the controller's parameters
.param bias_clocks=64 detect_clocks=8 trim_clocks=250 hold_clocks=2
.param twake={trelease + (3 + bias_clocks + detect_clocks + trim_clocks + hold_clocks)*tclk}
* input moves in the middle of the decisions of the conversion before
.param tstep={twake - 5*tclk}
.param tstop={twake + 17*tconv + 3*tclk}

* The first code after the wake converts x8 and is compared with x8's own conversion later in the
* ramp, because vbp and the held wells are least settled in it. A first point at 0.25 cannot fail low.
.param xfirst=128.25

* ramp points: x = 16k + 0.25 for k = 0 to 14, then 255.75
.param x0=0.25 x1=16.25 x2=32.25 x3=48.25 x4=64.25 x5=80.25 x6=96.25 x7=112.25
.param x8=128.25 x9=144.25 x10=160.25 x11=176.25 x12=192.25 x13=208.25 x14=224.25 x15=255.75
.func vp(x) {0.3 + (x*lsb - 0.6)/2}
.func vn(x) {0.3 - (x*lsb - 0.6)/2}

* Supplies rise from zero with pd high, as the macro requires, so the operating point is trivial.
.param tramp=20n
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vref vref_source 0 pwl(0 0 {tramp} 0.6)
Rref vref_source vref 10
Vcm vcm_source 0 pwl(0 0 {tramp} 0.3)
Rcm vcm_source vcm 10

* clock and power-down
Vclk clk_source 0 pulse(0 {vdd} {tclk/2} 100p 100p {tclk/2-100p} {tclk})
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpd pd_source pd 50

* inputs
Vinp vinp_source 0 pwl(0 0 {tramp} {vp(xfirst)}
+ {tstep+1*tconv} {vp(xfirst)} {tstep+1*tconv+100p} {vp(x0)} {tstep+2*tconv} {vp(x0)} {tstep+2*tconv+100p} {vp(x1)}
+ {tstep+3*tconv} {vp(x1)} {tstep+3*tconv+100p} {vp(x2)} {tstep+4*tconv} {vp(x2)} {tstep+4*tconv+100p} {vp(x3)}
+ {tstep+5*tconv} {vp(x3)} {tstep+5*tconv+100p} {vp(x4)} {tstep+6*tconv} {vp(x4)} {tstep+6*tconv+100p} {vp(x5)}
+ {tstep+7*tconv} {vp(x5)} {tstep+7*tconv+100p} {vp(x6)} {tstep+8*tconv} {vp(x6)} {tstep+8*tconv+100p} {vp(x7)}
+ {tstep+9*tconv} {vp(x7)} {tstep+9*tconv+100p} {vp(x8)} {tstep+10*tconv} {vp(x8)} {tstep+10*tconv+100p} {vp(x9)}
+ {tstep+11*tconv} {vp(x9)} {tstep+11*tconv+100p} {vp(x10)} {tstep+12*tconv} {vp(x10)} {tstep+12*tconv+100p} {vp(x11)}
+ {tstep+13*tconv} {vp(x11)} {tstep+13*tconv+100p} {vp(x12)} {tstep+14*tconv} {vp(x12)} {tstep+14*tconv+100p} {vp(x13)}
+ {tstep+15*tconv} {vp(x13)} {tstep+15*tconv+100p} {vp(x14)} {tstep+16*tconv} {vp(x14)} {tstep+16*tconv+100p} {vp(x15)})
Rinp vinp_source vinp 100
Vinn vinn_source 0 pwl(0 0 {tramp} {vn(xfirst)}
+ {tstep+1*tconv} {vn(xfirst)} {tstep+1*tconv+100p} {vn(x0)} {tstep+2*tconv} {vn(x0)} {tstep+2*tconv+100p} {vn(x1)}
+ {tstep+3*tconv} {vn(x1)} {tstep+3*tconv+100p} {vn(x2)} {tstep+4*tconv} {vn(x2)} {tstep+4*tconv+100p} {vn(x3)}
+ {tstep+5*tconv} {vn(x3)} {tstep+5*tconv+100p} {vn(x4)} {tstep+6*tconv} {vn(x4)} {tstep+6*tconv+100p} {vn(x5)}
+ {tstep+7*tconv} {vn(x5)} {tstep+7*tconv+100p} {vn(x6)} {tstep+8*tconv} {vn(x6)} {tstep+8*tconv+100p} {vn(x7)}
+ {tstep+9*tconv} {vn(x7)} {tstep+9*tconv+100p} {vn(x8)} {tstep+10*tconv} {vn(x8)} {tstep+10*tconv+100p} {vn(x9)}
+ {tstep+11*tconv} {vn(x9)} {tstep+11*tconv+100p} {vn(x10)} {tstep+12*tconv} {vn(x10)} {tstep+12*tconv+100p} {vn(x11)}
+ {tstep+13*tconv} {vn(x11)} {tstep+13*tconv+100p} {vn(x12)} {tstep+14*tconv} {vn(x12)} {tstep+14*tconv+100p} {vn(x13)}
+ {tstep+15*tconv} {vn(x13)} {tstep+15*tconv+100p} {vn(x14)} {tstep+16*tconv} {vn(x14)} {tstep+16*tconv+100p} {vn(x15)})
Rinn vinn_source vinn 100

* the macro and its controller
Xadc vdd 0 vinp vinn vref vcm clk pd sample strobe_en trim_amp trim_drive pol
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 clk_core comp d7 d6 d5 d4 d3 d2 d1 d0 wellp welln adc
Xcontroller vdd 0 clk_core pd comp d7 d6 d5 d4 d3 d2 d1 d0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid ready sample strobe_en
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 trim_amp trim_drive pol controller

* user-side load on the outputs
Cdata7 data7 0 20f
Cdata6 data6 0 20f
Cdata5 data5 0 20f
Cdata4 data4 0 20f
Cdata3 data3 0 20f
Cdata2 data2 0 20f
Cdata1 data1 0 20f
Cdata0 data0 0 20f
Cvalid valid 0 20f
Cready ready 0 20f

* The whole macro runs for about 2 us, so the tolerances are the simulator's defaults.
* Plain trapezoidal integration rings from point to point on the stiff clock nodes after every
* clk_core edge, and at ff_hot Newton then failed in a latch regeneration. xmu=0.4 mixes in
* enough backward Euler to damp it.
.option reltol=1e-3 method=trap xmu=0.4 klu
.tran 1n {tstop}
.save v(vdd) v(pd) v(valid) v(ready) v(sample) v(vinp_source) v(vinn_source) v(vref_source) v(vcm_source)
+ v(wellp) v(welln) v(xadc.vbp) v(xadc.strobe) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ i(vdd) i(vref) i(vcm)

.control
* d_cosim would otherwise lower trtol to 1 for the whole circuit
set xtrtol=7
run
let charge_vdd = integ(i(vdd))
let charge_vref = integ(i(vref))
let charge_vcm = integ(i(vcm))
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(vdd) v(pd) v(valid) v(ready) v(sample) v(vinp_source) v(vinn_source) v(vref_source) v(vcm_source)
+ v(wellp) v(welln) v(xadc.vbp) v(xadc.strobe) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ charge_vdd charge_vref charge_vcm
.endc
.end
