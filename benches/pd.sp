* awasar power-down current, synthesised controller included
.include ../cells/adc.sp
.include ../build/synth/sar_ctrl.spice

* supplies rise with pd high, as the macro requires
Vdd vdd 0 pwl(0 0 20n {vdd})
Vref vref_source 0 pwl(0 0 20n 0.6)
Rref vref_source vref 10
Vcm vcm_source 0 pwl(0 0 20n 0.3)
Rcm vcm_source vcm 10

* clock keeps running while pd is high
Vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 0 20n {vdd})
Rpd pd_source pd 50

* mid-scale input
Vinp vinp_source 0 0.3
Rinp vinp_source vinp 100
Vinn vinn_source 0 0.3
Rinn vinn_source vinn 100

Xadc vdd 0 vinp vinn vref vcm clk pd sample strobe_en trim_amp trim_drive pol
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 clk_core comp d7 d6 d5 d4 d3 d2 d1 d0 wellp welln adc
Xcontroller vdd 0 clk_core pd comp d7 d6 d5 d4 d3 d2 d1 d0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid ready sample strobe_en
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 trim_amp trim_drive pol sar_ctrl_gates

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

* The current is read from a transient, after 300 ns with the clock toggling, because an
* operating point alone can leave a latch in an arbitrary state.
.option reltol=1e-3 method=trap
.tran 1n 400n
.control
run
meas tran idd_avg avg i(vdd) from=300n to=400n
meas tran iref_avg avg i(vref) from=300n to=400n
meas tran icm_avg avg i(vcm) from=300n to=400n
let vdd_ua = -idd_avg*1e6
let vref_ua = -iref_avg*1e6
let vcm_ua = -icm_avg*1e6
print vdd_ua vref_ua vcm_ua

* A supply that takes current back still counts, so the total adds magnitudes
let idd_ua = abs(vdd_ua) + abs(vref_ua) + abs(vcm_ua)
print idd_ua
.endc
.end
