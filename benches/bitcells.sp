DAC bit cells: one conversion with the clock generator's strobe and kit-flop pointers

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

* conversion sequence on clk_core
* Kit flops take the controller's place: go is sampled on the rising edge at 6 ns, ptr7 rises on
* the next one with tracking ending half a period later, strobe_en rises a clock after ptr7, and
* the pointer then moves one bit a clock, as the controller's conversion sequencer does.
Vgo go 0 pwl(0 0 4n 0 4.1n {vdd} 8n {vdd} 8.1n 0)
Xreset reset_b pd vdd vss sg13g2_inv_1
Xclk_b clk_core_b clk_core vdd vss sg13g2_inv_1
Xstart start start_n clk_core go reset_b vdd vss sg13g2_dfrbp_1
Xmsb1 msb1 msb1_n clk_core start reset_b vdd vss sg13g2_dfrbp_1
Xmsb2 msb2 msb2_n clk_core msb1 reset_b vdd vss sg13g2_dfrbp_1
Xptr7 ptr7 msb1 msb2 vdd vss sg13g2_or2_1
Xptr6 ptr6 ptr6_n clk_core msb2 reset_b vdd vss sg13g2_dfrbp_1
Xptr5 ptr5 ptr5_n clk_core ptr6 reset_b vdd vss sg13g2_dfrbp_1
Xptr4 ptr4 ptr4_n clk_core ptr5 reset_b vdd vss sg13g2_dfrbp_1
Xptr3 ptr3 ptr3_n clk_core ptr4 reset_b vdd vss sg13g2_dfrbp_1
Xptr2 ptr2 ptr2_n clk_core ptr3 reset_b vdd vss sg13g2_dfrbp_1
Xptr1 ptr1 ptr1_n clk_core ptr2 reset_b vdd vss sg13g2_dfrbp_1
Xptr0 ptr0 ptr0_n clk_core ptr1 reset_b vdd vss sg13g2_dfrbp_1

* busy spans ptr7 to ptr0, strobe_en the trials after the first
Xbusy_d busy_d busy ptr0_n start vdd vss sg13g2_a21o_1
Xbusy busy busy_n clk_core busy_d reset_b vdd vss sg13g2_dfrbp_1
Xstrobe_en_d strobe_en_d strobe_en ptr0_n msb1 vdd vss sg13g2_a21o_1
Xstrobe_en strobe_en strobe_en_n clk_core strobe_en_d reset_b vdd vss sg13g2_dfrbp_1

* sample is high out of reset and falls on the falling edge after busy rises
Xbusy_late busy_late busy_late_n clk_core_b busy reset_b vdd vss sg13g2_dfrbp_1
Xsample sample busy busy_late vdd vss sg13g2_nand2_1

* decisions of the comparator, as sources timed from the clock
* The strobe follows the clock's falling edge by about slag. done falls 0.3 ns after the strobe
* is expected to end, so dv always ends with the clock generator's own strobe.
.param slag={vdd < 1.14 ? 0.35n : (vdd > 1.26 ? 0.18n : 0.24n)}

* decisions 1 0 0 1 0 1 0 0, done withheld on bits 3 and 0
Vcomp comp_drive 0 pwl(0 0 {16n+slag+0.3n} 0 {16n+slag+0.3n+0.1n} {vdd}
+ {20n+slag+0.3n} {vdd} {20n+slag+0.3n+0.1n} 0 {28n+slag+0.3n} 0 {28n+slag+0.3n+0.1n} {vdd}
+ {32n+slag+0.3n} {vdd} {32n+slag+0.3n+0.1n} 0 {36n+slag+0.3n} 0 {36n+slag+0.3n+0.1n} {vdd}
+ {40n+slag+0.3n} {vdd} {40n+slag+0.3n+0.1n} 0)
Rcomp comp_drive comp 1k
Vdone done_drive done_late pwl(0 0 {16n+slag+0.45n} 0 {16n+slag+0.45n+0.1n} {vdd}
+ {18n+slag+0.3n} {vdd} {18n+slag+0.3n+0.1n} 0 {20n+slag+0.45n} 0 {20n+slag+0.45n+0.1n} {vdd}
+ {22n+slag+0.3n} {vdd} {22n+slag+0.3n+0.1n} 0 {24n+slag+0.45n} 0 {24n+slag+0.45n+0.1n} {vdd}
+ {26n+slag+0.3n} {vdd} {26n+slag+0.3n+0.1n} 0 {28n+slag+0.45n} 0 {28n+slag+0.45n+0.1n} {vdd}
+ {30n+slag+0.3n} {vdd} {30n+slag+0.3n+0.1n} 0 {36n+slag+0.45n} 0 {36n+slag+0.45n+0.1n} {vdd}
+ {38n+slag+0.3n} {vdd} {38n+slag+0.3n+0.1n} 0 {40n+slag+0.45n} 0 {40n+slag+0.45n+0.1n} {vdd}
+ {42n+slag+0.3n} {vdd} {42n+slag+0.3n+0.1n} 0)
Rdone done_drive done 1k

* late decision on bit 3, placed in the second run just before the measured strobe ends
.param late_level=0 late_start=33n late_stop=34n
Vlate done_late 0 pwl(0 0 {late_start} 0 {late_start+20p} {late_level} {late_stop} {late_level} {late_stop+20p} 0)

Xclkgen vdd vss clk pd sample strobe_en clk_core strobe sample_e sample_eb sample_l sample_lb clkgen
Xdac vdd vss vinp vinn vref vcm pd sample_e sample_eb sample_l sample_lb strobe comp done
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 topp topn d7 d6 d5 d4 d3 d2 d1 d0 cdac

* comparator input pair, latch clock driver and the wires of adc.sp as loads
XLP topn vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XLN topp vdd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XLSP latch_clock_b strobe vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
XLSN latch_clock_b strobe vss vss sg13_lv_nmos w=3u l=0.13u ng=1
XLSW strobe vss cparasitic c=10f
XLCW comp vss cparasitic c=10f
XLDW done vss cparasitic c=10f

* the default sparse solver loses the operating point of the DAC logic at ss 0 C
.option klu

.save v(vdd) v(topp) v(topn) v(strobe) v(xdac.dv) v(ptr7) v(ptr6) v(ptr5) v(ptr4) v(ptr3) v(ptr2)
+ v(ptr1) v(ptr0) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.tran 50p 49n

.control
set num_threads=1
* vectors made before the first run outlive its plot
let late_errors = 0
let margin = 1
let codes = vector(2)
let late_start = 0
let late_stop = 0
let trial_mv = 0
let final_mv = 0
let top_error_lsb = 0

* run 0 as timed, run 1 with done on bit 3 rising 50 ps before its strobe ends
let run = 0
repeat 2
  if run = 1
    alterparam late_level = $&supply
    alterparam late_start = $&late_start
    alterparam late_stop = $&late_stop
    reset
  end
  run

  meas tran supply find v(vdd) at=5n
  let half = supply/2
  meas tran first_strobe when v(strobe)=$&half rise=1
  meas tran load when v(ptr0)=$&half fall=1 td=5n

  * dv falling to the next pointer rising, for bits 7 to 1 where done rose in the strobe
  let n = 1
  foreach next ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0
    meas tran strobe_start when v(strobe)=$&half rise=$&n
    meas tran next_rise when v($next)=$&half rise=1 td=5n
    meas tran dv_end when v(xdac.dv)=$&half fall=1 td=$&strobe_start
    if dv_end < strobe_start + 3n
      let gap = (next_rise - dv_end)*1e9
      if gap < margin
        let margin = gap
      end
    end
    let n = n + 1
  end

  * code at the end of the conversion
  let code = 0
  foreach name d7 d6 d5 d4 d3 d2 d1 d0
    let level = 0
    meas tran level find v($name) at=$&load
    let code = 2*code + (level gt half)
  end
  let codes[run] = code

  * decisions 10010100 with bits 3 and 0 withheld give 157; a late bit 3 may also land, 149
  let expected = 157
  if run = 1
    if code = 149
      let expected = 149
    end
  end
  let remaining = code
  let weight = 128
  repeat 8
    let late_errors = late_errors + abs(floor(remaining/weight) - floor(expected/weight))
    let remaining = remaining - weight*floor(remaining/weight)
    let expected = expected - weight*floor(expected/weight)
    let weight = weight/2
  end

  * bit 3 is the fifth strobe
  if run = 0
    meas tran strobe_end when v(strobe)=$&half fall=5
    let late_start = strobe_end - 50p
    let late_stop = strobe_end + 300p
    let diff = v(topp) - v(topn)
    let vdiff = 0.1
    let ideal_trial = (-vdiff + (2*128 - 256)/256*0.6)*1000
    let ideal_final = (-vdiff + (2*157 - 256)/256*0.6)*1000
    meas tran top_trial find diff at=$&first_strobe
    meas tran top_final find diff at=$&load
    let trial_mv = top_trial*1000
    let final_mv = top_final*1000
    let top_error_lsb = abs(trial_mv - ideal_trial)/(1200/256)
    let final_error_lsb = abs(final_mv - ideal_final)/(1200/256)
    if final_error_lsb > top_error_lsb
      let top_error_lsb = final_error_lsb
    end
  end
  let run = run + 1
end

let code = codes[0]
let late_code = codes[1]
echo "code = $&code"
echo "late_code = $&late_code"
echo "late_errors = $&late_errors"
echo "pointer_margin_ns = $&margin"
echo "trial_diff_mv = $&trial_mv"
echo "final_diff_mv = $&final_mv"
echo "top_error_lsb = $&top_error_lsb"
.endc
.end
