* awasar model: DAC settling at the first strobe, the MSB trial of the step deck at full speed
.include @HEADER@
.include @NETLIST@
.include @ADC@

* The bias is not needed for the top plates or the strobe, so the clock starts 30 ns after release.
* x = 255.75 gives the largest differential step, and the MSB is kept, so the plates hold still
* until the strobe.
.param x=255.75
.param lsb={1.2/256}
.param vdiff={x*lsb - 0.6}
.param tclk=4n
.param tdel=0.6n
.param tramp=20n
.param trelease=30n
.param e0=60n
.param tstop={e0 + 1.5*tclk + 1.5n}

Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vref vref_source 0 pwl(0 0 {tramp} 0.6)
Rref vref_source vref 10
Vcm vcm_source 0 pwl(0 0 {tramp} 0.3)
Rcm vcm_source vcm 10
Vinp vinp_source 0 pwl(0 0 {tramp} {0.3 + vdiff/2})
Rinp vinp_source vinp 100
Vinn vinn_source 0 pwl(0 0 {tramp} {0.3 - vdiff/2})
Rinn vinn_source vinn 100

* four clocks: the second sample clock starts at e0, and the fourth falls at the first strobe
Vclk clk_source 0 pulse(0 {vdd} {e0 - 2*tclk} 100p 100p {tclk/2-100p} {tclk} 4)
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpd pd_source pd 50

* controller outputs, 0.6 ns behind their clock edge
Vsample sample_drive 0 pwl(0 0 {tramp} {vdd} {e0+tclk/2+tdel} {vdd} {e0+tclk/2+tdel+50p} 0)
Rsample sample_drive sample 200
Vstrobe_en strobe_en_drive 0 pwl(0 0 {e0+tclk+tdel} 0 {e0+tclk+tdel+50p} {vdd})
Rstrobe_en strobe_en_drive strobe_en 200
Vptr7 ptr7_drive 0 pwl(0 0 {e0+tdel} 0 {e0+tdel+50p} {vdd})
Rptr7 ptr7_drive ptr7 200
Vlow low 0 0
Rptr6 low ptr6 200
Rptr5 low ptr5 200
Rptr4 low ptr4 200
Rptr3 low ptr3 200
Rptr2 low ptr2 200
Rptr1 low ptr1 200
Rptr0 low ptr0 200
Rtrim_amp low trim_amp 200
Rtrim_drive low trim_drive 200
Rpol low pol 200

Xadc vdd 0 vinp vinn vref vcm clk pd sample strobe_en trim_amp trim_drive pol
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 clk_core comp d7 d6 d5 d4 d3 d2 d1 d0 wellp welln adc

.option klu
.tran 0.2n {tstop}
.save v(vdd) v(xadc.strobe) v(xadc.topp) v(xadc.topn) v(xadc.sample_e)

* The settled value comes from three points 0.6 ns apart up to the strobe, taken as one
* exponential (Aitken's extrapolation), because the decision moves the plates right after it.
.control
run
let top = v(xadc.topn) - v(xadc.topp)
let level = v(vdd)[length(v(vdd)) - 1]/2
meas tran t_sample when v(xadc.sample_e)=$&level fall=1
meas tran t_strobe when v(xadc.strobe)=$&level rise=1
let t_a = t_strobe - 1.2n
let t_b = t_strobe - 0.6n
meas tran top_start find top at=t_sample
meas tran top_a find top at=$&t_a
meas tran top_b find top at=$&t_b
meas tran top_c find top at=t_strobe
let settle_time_s = t_strobe - t_sample
print t_sample t_strobe settle_time_s top_start top_a top_b top_c
.endc
.end
