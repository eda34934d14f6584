awasar controller smoke test through d_cosim

.include $ROOT/benches/controller.inc

vdd vdd 0 {vdd}

* Clock, power-down and comparator
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 1.9n 4n)
rclock clock_source clk 50
vpd pd_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
rpd pd_source pd 50
vcomp comp_source 0 {vdd}
rcomp comp_source comp 200

* Bit cells: 165 for the first conversion, 90 after it
vbits7 bits7_source 0 pwl(0 {vdd} 1406n {vdd} 1406.1n 0)
vbits6 bits6_source 0 pwl(0 0 1406n 0 1406.1n {vdd})
vbits5 bits5_source 0 pwl(0 {vdd} 1406n {vdd} 1406.1n 0)
vbits4 bits4_source 0 pwl(0 0 1406n 0 1406.1n {vdd})
vbits3 bits3_source 0 pwl(0 0 1406n 0 1406.1n {vdd})
vbits2 bits2_source 0 pwl(0 {vdd} 1406n {vdd} 1406.1n 0)
vbits1 bits1_source 0 pwl(0 0 1406n 0 1406.1n {vdd})
vbits0 bits0_source 0 pwl(0 {vdd} 1406n {vdd} 1406.1n 0)
rbits7 bits7_source bits7 1k
rbits6 bits6_source bits6 1k
rbits5 bits5_source bits5 1k
rbits4 bits4_source bits4 1k
rbits3 bits3_source bits3 1k
rbits2 bits2_source bits2 1k
rbits1 bits1_source bits1 1k
rbits0 bits0_source bits0 1k

xcontroller vdd 0 clk pd comp bits7 bits6 bits5 bits4 bits3 bits2 bits1 bits0
+ data7 data6 data5 data4 data3 data2 data1 data0 valid ready sample strobe_en
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 trim_amp trim_drive pol controller

* Output loads
cdata7 data7 0 5f
cdata6 data6 0 5f
cdata5 data5 0 5f
cdata4 data4 0 5f
cdata3 data3 0 5f
cdata2 data2 0 5f
cdata1 data1 0 5f
cdata0 data0 0 5f
cvalid valid 0 5f
cready ready 0 5f
csample sample 0 5f
cstrobe_en strobe_en 0 5f
cptr7 ptr7 0 5f
cptr0 ptr0 0 5f
ctrim_amp trim_amp 0 5f
ctrim_drive trim_drive 0 5f
cpol pol 0 5f

.control
set num_threads=1
save clk ready valid strobe_en trim_amp trim_drive pol sample ptr7 ptr0
+ data7 data6 data5 data4 data3 data2 data1 data0 vdd
tran 20p 1536n

* Wake steps, in ns after pd falls
let half = mean(v(vdd))/2
meas tran detect_time when v(strobe_en)=$&half rise=1
meas tran trim_time when v(trim_drive)=$&half rise=1
meas tran hold_time when v(trim_drive)=$&half fall=1
meas tran amp_off_time when v(trim_amp)=$&half fall=1
meas tran ready_time when v(ready)=$&half rise=1
meas tran valid_time when v(valid)=$&half rise=1
meas tran clock_edge when v(clk)=$&half rise=1 from=1390n
let detect_ns = (detect_time - 50e-9)*1e9
let trim_ns = (trim_time - 50e-9)*1e9
let hold_ns = (hold_time - 50e-9)*1e9
let amp_off_ns = (amp_off_time - 50e-9)*1e9
let ready_ns = (ready_time - 50e-9)*1e9
let first_valid_ns = (valid_time - 50e-9)*1e9
let valid_delay_ps = (valid_time - clock_edge)*1e12
print detect_ns trim_ns hold_ns amp_off_ns ready_ns first_valid_ns valid_delay_ps

* Valid pulses over the run
let valid_high = v(valid) gt half
let points = length(valid_high)
let valid_step = valid_high[1,points-1] - valid_high[0,points-2]
let valid_count = nint(mean(valid_step gt 0.5)*(points - 1))
print valid_count

* Codes between loads
meas tran first7 find v(data7) at=1416n
meas tran first6 find v(data6) at=1416n
meas tran first5 find v(data5) at=1416n
meas tran first4 find v(data4) at=1416n
meas tran first3 find v(data3) at=1416n
meas tran first2 find v(data2) at=1416n
meas tran first1 find v(data1) at=1416n
meas tran first0 find v(data0) at=1416n
let first_code = 128*(first7 gt half) + 64*(first6 gt half) + 32*(first5 gt half) + 16*(first4 gt half)
+ + 8*(first3 gt half) + 4*(first2 gt half) + 2*(first1 gt half) + (first0 gt half)
meas tran second7 find v(data7) at=1456n
meas tran second6 find v(data6) at=1456n
meas tran second5 find v(data5) at=1456n
meas tran second4 find v(data4) at=1456n
meas tran second3 find v(data3) at=1456n
meas tran second2 find v(data2) at=1456n
meas tran second1 find v(data1) at=1456n
meas tran second0 find v(data0) at=1456n
let second_code = 128*(second7 gt half) + 64*(second6 gt half) + 32*(second5 gt half) + 16*(second4 gt half)
+ + 8*(second3 gt half) + 4*(second2 gt half) + 2*(second1 gt half) + (second0 gt half)
meas tran pol_level find v(pol) at=1416n
let pol_final = pol_level gt half
print first_code second_code pol_final
.endc

.end
