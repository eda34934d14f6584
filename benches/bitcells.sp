DAC bit cells: one conversion from PWL pointer, strobe, decision and done

.param vdiff=0.1

* supplies and references
* Supplies, references and inputs rise from zero in 0.5 ns with pd high, so the operating point
* is all nodes at zero; at ss 0 C the operating point with the supplies up was not found.
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Vss vss 0 0
Vref vref_source 0 pwl(0 0 0.5n 0.6)
Rref vref_source vref 10
Vcm vcm_source 0 pwl(0 0 0.5n 0.3)
Rcm vcm_source vcm 10

* DC input, 0.1 V differential
Vinp vinp_source 0 pwl(0 0 0.5n {0.3 + vdiff/2})
Rinp vinp_source vinp 100
Vinn vinn_source 0 pwl(0 0 0.5n {0.3 - vdiff/2})
Rinn vinn_source vinn 100

* clock and power-down
Vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
Rclk clk_source clk 50
Vpd pd_drive 0 pwl(0 0 0.5n {vdd} 1n {vdd} 1.1n 0)
Rpd pd_drive pd 1k

* controller outputs, 150 ps after each clk_core edge, and the latch
Vsample sample_drive 0 pwl(0 0 0.5n {vdd} 10.49n {vdd} 10.59n 0)
Rsample sample_drive sample 1k
Vptr7 ptr7_drive 0 pwl(0 0 10.49n 0 10.59n {vdd} 14.49n {vdd} 14.59n 0)
Rptr7 ptr7_drive ptr7 1k
Vptr6 ptr6_drive 0 pwl(0 0 14.49n 0 14.59n {vdd} 18.48n {vdd} 18.59n 0)
Rptr6 ptr6_drive ptr6 1k
Vptr5 ptr5_drive 0 pwl(0 0 18.48n 0 18.59n {vdd} 22.48n {vdd} 22.59n 0)
Rptr5 ptr5_drive ptr5 1k
Vptr4 ptr4_drive 0 pwl(0 0 22.48n 0 22.59n {vdd} 26.48n {vdd} 26.59n 0)
Rptr4 ptr4_drive ptr4 1k
Vptr3 ptr3_drive 0 pwl(0 0 26.48n 0 26.59n {vdd} 30.48n {vdd} 30.59n 0)
Rptr3 ptr3_drive ptr3 1k
Vptr2 ptr2_drive 0 pwl(0 0 30.48n 0 30.59n {vdd} 34.48n {vdd} 34.59n 0)
Rptr2 ptr2_drive ptr2 1k
Vptr1 ptr1_drive 0 pwl(0 0 34.48n 0 34.59n {vdd} 38.48n {vdd} 38.59n 0)
Rptr1 ptr1_drive ptr1 1k
Vptr0 ptr0_drive 0 pwl(0 0 38.48n 0 38.59n {vdd} 42.48n {vdd} 42.59n 0)
Rptr0 ptr0_drive ptr0 1k
Vstrobe strobe_drive 0 pwl(0 0 12.24n 0 12.34n {vdd} 14.24n {vdd} 14.34n 0 16.23n 0 16.34n {vdd}
+ 18.23n {vdd} 18.34n 0 20.23n 0 20.34n {vdd} 22.23n {vdd} 22.34n 0 24.23n 0 24.34n {vdd}
+ 26.23n {vdd} 26.34n 0 28.23n 0 28.34n {vdd} 30.23n {vdd} 30.34n 0 32.23n 0 32.34n {vdd}
+ 34.23n {vdd} 34.34n 0 36.23n 0 36.34n {vdd} 38.23n {vdd} 38.34n 0 40.23n 0 40.34n {vdd}
+ 42.23n {vdd} 42.34n 0)
Rstrobe strobe_drive strobe 1k
Vcomp comp_drive 0 pwl(0 0 12.54n 0 12.64n {vdd} 16.54n {vdd} 16.64n 0 24.54n 0 24.64n {vdd}
+ 28.54n {vdd} 28.64n 0 32.53n 0 32.63n {vdd} 36.53n {vdd} 36.63n 0)
Rcomp comp_drive comp 1k
Vdone done_drive 0 pwl(0 0 12.69n 0 12.79n {vdd} 14.29n {vdd} 14.39n 0 16.68n 0 16.79n {vdd}
+ 18.29n {vdd} 18.39n 0 20.68n 0 20.79n {vdd} 22.29n {vdd} 22.39n 0 24.68n 0 24.79n {vdd}
+ 26.29n {vdd} 26.39n 0 32.69n 0 32.79n {vdd} 34.28n {vdd} 34.38n 0 36.69n 0 36.79n {vdd}
+ 38.28n {vdd} 38.38n 0)
Rdone done_drive done 1k

Xclkgen vdd vss clk pd sample vss clk_core strobe_unused sample_e sample_eb sample_l sample_lb clkgen
Xdac vdd vss vinp vinn vref vcm pd sample_e sample_eb sample_l sample_lb strobe comp done
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 topp topn d7 d6 d5 d4 d3 d2 d1 d0 cdac

* comparator input pair and latch clock as loads
XLP topn vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XLN topp vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XLS strobe_unused vss cparasitic c=30f
XLC clk_core vss cparasitic c=20f

* the default sparse solver loses the operating point of the DAC logic at ss 0 C
.option klu

.tran 50p 43n

.control
set num_threads=1
run

* code at the end of the conversion
let code = 0
foreach name d7 d6 d5 d4 d3 d2 d1 d0
  let level = 0
  meas tran level find v($name) at=42.23n
  let code = 2*code + (level gt 0.5)
end

* decisions 10010100, done withheld on bits 3 and 0, so both stay set
let expected = 157
let remaining = code
let late_errors = 0
let weight = 128
repeat 8
  let late_errors = late_errors + abs(floor(remaining/weight) - floor(expected/weight))
  let remaining = remaining - weight*floor(remaining/weight)
  let expected = expected - weight*floor(expected/weight)
  let weight = weight/2
end

* top plates against the code, ideal gain
let diff = v(topp) - v(topn)
let vdiff = 0.1
let ideal_trial = (-vdiff + (2*128 - 256)/256*0.6)*1000
let ideal_final = (-vdiff + (2*157 - 256)/256*0.6)*1000
let top_trial = 1
let top_final = 1
meas tran top_trial find diff at=12.19n
meas tran top_final find diff at=42.23n
let trial_mv = top_trial*1000
let final_mv = top_final*1000
let top_error_lsb = abs(trial_mv - ideal_trial)/(1200/256)
let final_error_lsb = abs(final_mv - ideal_final)/(1200/256)
if final_error_lsb > top_error_lsb
  let top_error_lsb = final_error_lsb
end
echo "code = $&code"
echo "late_errors = $&late_errors"
echo "trial_diff_mv = $&trial_mv"
echo "final_diff_mv = $&final_mv"
echo "top_error_lsb = $&top_error_lsb"
.endc
.end
