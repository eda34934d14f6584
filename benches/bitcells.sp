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

* controller outputs and the latch
* The controller moves its outputs lag after the clk edge that triggers them (clk_core delay
* and flop), and the strobe follows the clock by slag. Both are taken as slow at 1.08 V and fast
* at 1.32 V.
.param lag={vdd < 1.14 ? 1.0n : (vdd > 1.26 ? 0.3n : 0.45n)}
.param slag={vdd < 1.14 ? 0.35n : (vdd > 1.26 ? 0.18n : 0.24n)}

* tracking ends on the falling edge at 12 ns, in the middle of the second sampling clock
Vsample sample_drive 0 pwl(0 0 0.5n {vdd} {12n+lag} {vdd} {12n+lag+0.1n} 0 {46n+lag} 0 {46n+lag+0.1n} {vdd})
Rsample sample_drive sample 1k

* ptr7 rises at 10 ns while sample is still high, then one bit a clock
Vptr7 ptr7_drive 0 pwl(0 0 {10n+lag} 0 {10n+lag+0.1n} {vdd} {18n+lag} {vdd} {18n+lag+0.1n} 0)
Rptr7 ptr7_drive ptr7 1k
Vptr6 ptr6_drive 0 pwl(0 0 {18n+lag} 0 {18n+lag+0.1n} {vdd} {22n+lag} {vdd} {22n+lag+0.1n} 0)
Rptr6 ptr6_drive ptr6 1k
Vptr5 ptr5_drive 0 pwl(0 0 {22n+lag} 0 {22n+lag+0.1n} {vdd} {26n+lag} {vdd} {26n+lag+0.1n} 0)
Rptr5 ptr5_drive ptr5 1k
Vptr4 ptr4_drive 0 pwl(0 0 {26n+lag} 0 {26n+lag+0.1n} {vdd} {30n+lag} {vdd} {30n+lag+0.1n} 0)
Rptr4 ptr4_drive ptr4 1k
Vptr3 ptr3_drive 0 pwl(0 0 {30n+lag} 0 {30n+lag+0.1n} {vdd} {34n+lag} {vdd} {34n+lag+0.1n} 0)
Rptr3 ptr3_drive ptr3 1k
Vptr2 ptr2_drive 0 pwl(0 0 {34n+lag} 0 {34n+lag+0.1n} {vdd} {38n+lag} {vdd} {38n+lag+0.1n} 0)
Rptr2 ptr2_drive ptr2 1k
Vptr1 ptr1_drive 0 pwl(0 0 {38n+lag} 0 {38n+lag+0.1n} {vdd} {42n+lag} {vdd} {42n+lag+0.1n} 0)
Rptr1 ptr1_drive ptr1 1k
Vptr0 ptr0_drive 0 pwl(0 0 {42n+lag} 0 {42n+lag+0.1n} {vdd} {46n+lag} {vdd} {46n+lag+0.1n} 0)
Rptr0 ptr0_drive ptr0 1k

* strobes in the low phases from 16 ns, a whole period after tracking ends
Vstrobe strobe_drive 0 pwl(0 0 {16n+slag} 0 {16n+slag+0.1n} {vdd} {18n+slag} {vdd} {18n+slag+0.1n} 0
+ {20n+slag} 0 {20n+slag+0.1n} {vdd} {22n+slag} {vdd} {22n+slag+0.1n} 0
+ {24n+slag} 0 {24n+slag+0.1n} {vdd} {26n+slag} {vdd} {26n+slag+0.1n} 0
+ {28n+slag} 0 {28n+slag+0.1n} {vdd} {30n+slag} {vdd} {30n+slag+0.1n} 0
+ {32n+slag} 0 {32n+slag+0.1n} {vdd} {34n+slag} {vdd} {34n+slag+0.1n} 0
+ {36n+slag} 0 {36n+slag+0.1n} {vdd} {38n+slag} {vdd} {38n+slag+0.1n} 0
+ {40n+slag} 0 {40n+slag+0.1n} {vdd} {42n+slag} {vdd} {42n+slag+0.1n} 0
+ {44n+slag} 0 {44n+slag+0.1n} {vdd} {46n+slag} {vdd} {46n+slag+0.1n} 0)
Rstrobe strobe_drive strobe 1k

* decisions 1 0 0 1 0 1 0 0, done withheld on bits 3 and 0 and held past the strobe
Vcomp comp_drive 0 pwl(0 0 {16n+slag+0.3n} 0 {16n+slag+0.3n+0.1n} {vdd}
+ {20n+slag+0.3n} {vdd} {20n+slag+0.3n+0.1n} 0 {28n+slag+0.3n} 0 {28n+slag+0.3n+0.1n} {vdd}
+ {32n+slag+0.3n} {vdd} {32n+slag+0.3n+0.1n} 0 {36n+slag+0.3n} 0 {36n+slag+0.3n+0.1n} {vdd}
+ {40n+slag+0.3n} {vdd} {40n+slag+0.3n+0.1n} 0)
Rcomp comp_drive comp 1k
Vdone done_drive 0 pwl(0 0 {16n+slag+0.45n} 0 {16n+slag+0.45n+0.1n} {vdd}
+ {18n+slag+0.05n} {vdd} {18n+slag+0.05n+0.1n} 0 {20n+slag+0.45n} 0 {20n+slag+0.45n+0.1n} {vdd}
+ {22n+slag+0.05n} {vdd} {22n+slag+0.05n+0.1n} 0 {24n+slag+0.45n} 0 {24n+slag+0.45n+0.1n} {vdd}
+ {26n+slag+0.05n} {vdd} {26n+slag+0.05n+0.1n} 0 {28n+slag+0.45n} 0 {28n+slag+0.45n+0.1n} {vdd}
+ {30n+slag+0.05n} {vdd} {30n+slag+0.05n+0.1n} 0 {36n+slag+0.45n} 0 {36n+slag+0.45n+0.1n} {vdd}
+ {38n+slag+0.05n} {vdd} {38n+slag+0.05n+0.1n} 0 {40n+slag+0.45n} 0 {40n+slag+0.45n+0.1n} {vdd}
+ {42n+slag+0.05n} {vdd} {42n+slag+0.05n+0.1n} 0)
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

.save v(vdd) v(topp) v(topn) v(strobe) v(ptr0) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.tran 50p 49n

.control
set num_threads=1
run

* the first strobe, and the output register's load when ptr0 falls
meas tran supply find v(vdd) at=5n
let half = supply/2
meas tran first_strobe when v(strobe)=$&half rise=1
meas tran load when v(ptr0)=$&half fall=1

* code at the end of the conversion
let code = 0
foreach name d7 d6 d5 d4 d3 d2 d1 d0
  let level = 0
  meas tran level find v($name) at=$&load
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
meas tran top_trial find diff at=$&first_strobe
meas tran top_final find diff at=$&load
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
