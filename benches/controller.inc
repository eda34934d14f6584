* awasar controller, run by d_cosim from the Verilator library

.subckt controller vdd vss clk pd comp bits7 bits6 bits5 bits4 bits3 bits2 bits1 bits0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid ready sample strobe_en
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 trim_amp trim_drive pol

* Input bridges
ainputs [%vd(clk vss) %vd(pd vss) %vd(comp vss) %vd(bits7 vss) %vd(bits6 vss) %vd(bits5 vss)
+ %vd(bits4 vss) %vd(bits3 vss) %vd(bits2 vss) %vd(bits1 vss) %vd(bits0 vss)]
+ [d_clk d_pd d_comp d_bits7 d_bits6 d_bits5 d_bits4 d_bits3 d_bits2 d_bits1 d_bits0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* Sequencer and registers
acore [d_clk d_pd d_comp d_bits7 d_bits6 d_bits5 d_bits4 d_bits3 d_bits2 d_bits1 d_bits0]
+ [d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid d_ready d_sample
+ d_strobe_en d_ptr7 d_ptr6 d_ptr5 d_ptr4 d_ptr3 d_ptr2 d_ptr1 d_ptr0 d_trim_amp d_trim_drive d_pol]
+ sar_core
.model sar_core d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=50p

* Output bridges
aoutputs [d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid d_ready d_sample
+ d_strobe_en d_ptr7 d_ptr6 d_ptr5 d_ptr4 d_ptr3 d_ptr2 d_ptr1 d_ptr0 d_trim_amp d_trim_drive d_pol]
+ [a_data7 a_data6 a_data5 a_data4 a_data3 a_data2 a_data1 a_data0 a_valid a_ready a_sample
+ a_strobe_en a_ptr7 a_ptr6 a_ptr5 a_ptr4 a_ptr3 a_ptr2 a_ptr1 a_ptr0 a_trim_amp a_trim_drive a_pol]
+ to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* Output drivers
rdata7 a_data7 data7 200
rdata6 a_data6 data6 200
rdata5 a_data5 data5 200
rdata4 a_data4 data4 200
rdata3 a_data3 data3 200
rdata2 a_data2 data2 200
rdata1 a_data1 data1 200
rdata0 a_data0 data0 200
rvalid a_valid valid 200
rready a_ready ready 200
rsample a_sample sample 200
rstrobe_en a_strobe_en strobe_en 200
rptr7 a_ptr7 ptr7 200
rptr6 a_ptr6 ptr6 200
rptr5 a_ptr5 ptr5 200
rptr4 a_ptr4 ptr4 200
rptr3 a_ptr3 ptr3 200
rptr2 a_ptr2 ptr2 200
rptr1 a_ptr1 ptr1 200
rptr0 a_ptr0 ptr0 200
rtrim_amp a_trim_amp trim_amp 200
rtrim_drive a_trim_drive trim_drive 200
rpol a_pol pol 200

.ends controller
