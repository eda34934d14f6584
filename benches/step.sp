* awasar step deck: DAC and comparator together, one conversion at full speed and one at a slow clock
* The controller's outputs are PWL sources here: they move 0.6 ns after the clock edge at the pin
* that triggers them, which is about the controller's delay behind clk_core at ss_cold. Tracking
* ends on the falling edge in the middle of the second sample clock. The wells stay at vdd (no trim), so the deck reads settling, not offset. The slow run gives
* the settled value of every trial; the full-speed run gives what the latch sees at its strobe.
.include ../cells/adc.sp

* input: 0.25 LSB above a multiple of 16 LSB, so the first trial decides on 0.25 LSB right after the
* largest step of the DAC
.param x=128.25
.param lsb={1.2/256}
.param vdiff={x*lsb - 0.6}
.param tclk=4n
.param tdel=0.6n
.param tramp=20n
.param trelease=50n
* rising edge that starts the second sample clock: the bias has had 550 ns; the clock starts
* two cycles earlier
.param n0={floor(600n/tclk)}
.param e0={tclk/2 + n0*tclk}
.param tstop={e0 + 9*tclk + 1n}

* supplies rise from zero with pd high, as the macro requires
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vref vref_source 0 pwl(0 0 {tramp} 0.6)
Rref vref_source vref 10
Vcm vcm_source 0 pwl(0 0 {tramp} 0.3)
Rcm vcm_source vcm 10
Vinp vinp_source 0 pwl(0 0 {tramp} {0.3 + vdiff/2})
Rinp vinp_source vinp 100
Vinn vinn_source 0 pwl(0 0 {tramp} {0.3 - vdiff/2})
Rinn vinn_source vinn 100

* clock still until two cycles before the first sampling edge, then 50% duty with 100 ps edges
Vclk clk_source 0 pulse(0 {vdd} {e0 - 2*tclk} 100p 100p {tclk/2-100p} {tclk})
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+100p} 0)
Rpd pd_source pd 50

* controller outputs
Vsample sample_drive 0 pwl(0 0 {tramp} {vdd} {e0+tclk/2+tdel} {vdd} {e0+tclk/2+tdel+50p} 0
+ {e0+9*tclk+tdel} 0 {e0+9*tclk+tdel+50p} {vdd})
Rsample sample_drive sample 200
Vstrobe_en strobe_en_drive 0 pwl(0 0 {e0+tclk+tdel} 0 {e0+tclk+tdel+50p} {vdd}
+ {e0+9*tclk+tdel} {vdd} {e0+9*tclk+tdel+50p} 0)
Rstrobe_en strobe_en_drive strobe_en 200
Vptr7 ptr7_drive 0 pwl(0 0 {e0+tdel} 0 {e0+tdel+50p} {vdd} {e0+2*tclk+tdel} {vdd} {e0+2*tclk+tdel+50p} 0)
Rptr7 ptr7_drive ptr7 200
Vptr6 ptr6_drive 0 pwl(0 0 {e0+2*tclk+tdel} 0 {e0+2*tclk+tdel+50p} {vdd} {e0+3*tclk+tdel} {vdd} {e0+3*tclk+tdel+50p} 0)
Rptr6 ptr6_drive ptr6 200
Vptr5 ptr5_drive 0 pwl(0 0 {e0+3*tclk+tdel} 0 {e0+3*tclk+tdel+50p} {vdd} {e0+4*tclk+tdel} {vdd} {e0+4*tclk+tdel+50p} 0)
Rptr5 ptr5_drive ptr5 200
Vptr4 ptr4_drive 0 pwl(0 0 {e0+4*tclk+tdel} 0 {e0+4*tclk+tdel+50p} {vdd} {e0+5*tclk+tdel} {vdd} {e0+5*tclk+tdel+50p} 0)
Rptr4 ptr4_drive ptr4 200
Vptr3 ptr3_drive 0 pwl(0 0 {e0+5*tclk+tdel} 0 {e0+5*tclk+tdel+50p} {vdd} {e0+6*tclk+tdel} {vdd} {e0+6*tclk+tdel+50p} 0)
Rptr3 ptr3_drive ptr3 200
Vptr2 ptr2_drive 0 pwl(0 0 {e0+6*tclk+tdel} 0 {e0+6*tclk+tdel+50p} {vdd} {e0+7*tclk+tdel} {vdd} {e0+7*tclk+tdel+50p} 0)
Rptr2 ptr2_drive ptr2 200
Vptr1 ptr1_drive 0 pwl(0 0 {e0+7*tclk+tdel} 0 {e0+7*tclk+tdel+50p} {vdd} {e0+8*tclk+tdel} {vdd} {e0+8*tclk+tdel+50p} 0)
Rptr1 ptr1_drive ptr1 200
Vptr0 ptr0_drive 0 pwl(0 0 {e0+8*tclk+tdel} 0 {e0+8*tclk+tdel+50p} {vdd} {e0+9*tclk+tdel} {vdd} {e0+9*tclk+tdel+50p} 0)
Rptr0 ptr0_drive ptr0 200
Vtrim_amp trim_amp 0 0
Vtrim_drive trim_drive 0 0
Vpol pol 0 0

Xadc vdd 0 vinp vinn vref vcm clk pd sample strobe_en trim_amp trim_drive pol
+ ptr7 ptr6 ptr5 ptr4 ptr3 ptr2 ptr1 ptr0 clk_core comp d7 d6 d5 d4 d3 d2 d1 d0 wellp welln adc

* the default sparse solver loses the operating point of the DAC logic at ss 0 C
.option klu
.tran 0.1n {tstop}
.save v(vdd) v(xadc.strobe) v(xadc.done) v(xadc.topp) v(xadc.topn) v(xadc.xcomparator.outp) v(xadc.xcomparator.outn)
+ v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
set num_threads=1
let lsb = 1.2/256
* control lines take no parameters: x repeats .param x above
let x = 128.25
let top_fast = vector(8)
let top_slow = vector(8)
let latch_fast = vector(8)
let latch_slow = vector(8)
let codes = vector(2)
let resolved = vector(8)
let delay = vector(8)

* run 0 at 250 MHz, run 1 at a 64 ns clock, where every trial settles
let run = 0
repeat 2
  if run = 1
    alterparam tclk=64n
    reset
  end
  run
  let top = v(xadc.topp) - v(xadc.topn)
  let pre = v(xadc.xcomparator.outp) - v(xadc.xcomparator.outn)
  let level = 0
  meas tran level find v(vdd) at=30n
  let half = level/2
  let k = 0
  let t_end = 0
  repeat 8
    let n = k + 1
    let t_strobe = 0
    meas tran t_strobe when v(xadc.strobe)=$&half rise=$&n
    let top_at = 0
    let pre_at = 0
    meas tran top_at find top at=$&t_strobe
    meas tran pre_at find pre at=$&t_strobe
    * done just before the strobe falls: the latch has resolved within its strobe
    let t_fall = 0
    let done_at = 0
    meas tran t_fall when v(xadc.strobe)=$&half fall=$&n
    let t_look = t_fall - 50p
    meas tran done_at find v(xadc.done) at=$&t_look
    * strobe to done, at the strobe's first 2 ns or the next crossing if later
    let t_done = 0
    meas tran t_done when v(xadc.done)=$&half rise=1 td=$&t_strobe
    if run = 0
      let top_fast[k] = top_at
      let latch_fast[k] = pre_at
      let resolved[k] = done_at gt half
      let delay[k] = (t_done - t_strobe)*1e9
    else
      let top_slow[k] = top_at
      let latch_slow[k] = pre_at
    end
    let t_end = t_strobe
    let k = k + 1
  end
  * code at the rising edge after the last decision, before the next sample clears the cells
  let t_read = 0
  meas tran t_read when v(xadc.strobe)=$&half fall=8
  let code = 0
  foreach name d7 d6 d5 d4 d3 d2 d1 d0
    let bit = 0
    meas tran bit find v($name) at=$&t_read
    let code = 2*code + (bit gt half)
  end
  let codes[run] = code
  let run = run + 1
end

* trial code of each strobe, from the slow run's decisions
let code = codes[1]
let trial = vector(8)
let k = 0
let weight = 128
repeat 8
  let trial[k] = floor(code/(2*weight))*2*weight + weight
  let weight = weight/2
  let k = k + 1
end

* the last two trials differ by 1 LSB and are always within 2 LSB of x, so the preamplifier is linear there
let step_lsb = trial[7] - trial[6]
let attenuation = (top_slow[7] - top_slow[6])/(step_lsb*lsb)
let latch_gain = (latch_slow[7] - latch_slow[6])/(top_slow[7] - top_slow[6])

* worst distance from the settled value at the strobe, referred to the input in LSB: the top plates at
* every trial, and the latch input at the trials within 4 LSB of x, where a decision can turn
let top_settle_lsb = 0
let latch_settle_lsb = 0
let k = 0
repeat 8
  let e_top = abs(top_fast[k] - top_slow[k])/(abs(attenuation)*lsb)
  if e_top > top_settle_lsb
    let top_settle_lsb = e_top
  end
  if abs(x - trial[k]) le 4
    let e_latch = abs(latch_fast[k] - latch_slow[k])/(abs(latch_gain*attenuation)*lsb)
    if e_latch > latch_settle_lsb
      let latch_settle_lsb = e_latch
    end
  end
  let k = k + 1
end

let code_fast = codes[0]
let code_slow = codes[1]
let code_expected = floor(x)
* one line a strobe, in mV at the top plates and at the latch input; the trial is the slow run's
let unresolved_fast = 0
let latch_delay_ns = 0
let k = 0
repeat 8
  let n = k + 1
  let c = trial[k]
  let a = top_fast[k]*1000
  let b = top_slow[k]*1000
  let d = latch_fast[k]*1000
  let e = latch_slow[k]*1000
  let r = resolved[k]
  let g = delay[k]
  let unresolved_fast = unresolved_fast + 1 - r
  if g > latch_delay_ns
    let latch_delay_ns = g
  end
  echo "strobe $&n: trial code $&c, top plates $&a mV fast and $&b mV slow, latch input $&d mV fast and $&e mV slow, done $&g ns after the strobe, high before the strobe ends $&r"
  let k = k + 1
end
echo "code_fast = $&code_fast"
echo "code_slow = $&code_slow"
echo "code_expected = $&code_expected"
echo "attenuation = $&attenuation"
echo "latch_gain = $&latch_gain"
echo "top_settle_lsb = $&top_settle_lsb"
echo "unresolved_fast = $&unresolved_fast"
echo "latch_delay_ns = $&latch_delay_ns"
echo "latch_settle_lsb = $&latch_settle_lsb"
.endc
.end
