# awasar datasheet

awasar converts a differential input of ±0.6 V into an 8-bit offset-binary code at 25 MS/s from a
250 MHz clock, in IHP SG13G2 at 1.2 V. Each conversion takes 10 clocks: 2 to sample and 8 to decide.
The macro sleeps while pd is high. After pd falls it wakes the bias, lets the comparator trim its own
offset by pulling down the n-well of the weaker input device, holds that well on a capacitor, and then
converts back to back with ready high.

Every figure below names the run that made it. "Schematic" means the hand-written SPICE with estimated
wire loads, simulated with `signoff sim signoff/awasar.toml BENCH`. Nothing is drawn or extracted yet,
and the Python model does not exist yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vinp, vinn | analog in | 0 to 0.6 V each, full scale ±0.6 V differential (LSB 4.69 mV) |
| vref | analog in | 0.6 V reference, decoupled on chip by 3.8 pF of cmim |
| vcm | analog in | 0.3 V top-plate reset level |
| clk | in | 250 MHz, 50% duty |
| pd | in | power-down, active high, asynchronous |
| data[7:0] | out | offset-binary code, 0 at −0.6 V and 255 at +0.6 V |
| valid | out | high for one clock each time the output register loads, whatever the code |
| ready | out | high from the first conversion after the wake until the sampling window ends or pd rises |

## Rules of use

- pd must be high while vdd ramps up, so that the controller is reset and both wells are charged to vdd.
- After pd falls, the first valid code comes about 1.69 us later (below). Codes before ready are not given.
- The held trim is specified for 10 us, so ready falls 2500 clocks after it rose and the conversions
  stop. The macro must then be woken again (pd high, then low). This window is provisional: it must come
  from the hold bench at the worst corner, which has not been run over corners yet.
- The ideal transfer is code = floor(x) with x = (vinp − vinn + 0.6 V)/LSB, so the code changes from
  k − 1 to k at x = k.

## Wake timing

The controller counts the wake in clocks. The times are from `signoff sim signoff/awasar.toml
ctrl_smoke --corner tt`, which runs the co-simulated controller alone, and are measured from pd falling
at the pin.

| Step | Clocks | Ends after pd falls | What happens |
|---|---|---|---|
| release | 2 | 8 ns | clock gate opens on a low phase, reset leaves the two-flop synchroniser |
| bias | 100 | 406 ns | bias starts, both wells at vdd, top plates at vcm |
| detect | 8 | 438 ns | strobes at equal inputs; pol is the majority of the last 7 decisions |
| trim | 300 | 1638 ns | error amplifier on, loop closed through the averagers |
| hold | 2 | 1646 ns | output stage off, then the amplifier one clock later |
| first code | 10 | 1686 ns | ready rises with the first sample clock; valid marks the first code |

The whole circuit gives the same count. In the ramp deck at tt (`signoff sim signoff/awasar.toml ramp
--corner tt`, schematic), with the co-simulated controller driving the transistor-level blocks, the
first valid code came 1.688 us after pd fell at the pin, within the 2 us of the `wake_time` row.

## Trim range

The trim bench injects an offset in series with one input and trims it, at vdd 1.08 and 1.32 V and at
0 and 105 C. At tt (`signoff sim signoff/awasar.toml trim --corner tt`, schematic), ±40 mV offsets are held
with the selected well 0.26 to 0.31 V below vdd, and leave residuals within ±1.24 mV at the hold
instant; ±1 and ±5 mV leave 0.17 to 0.92 mV, and no offset is over-trimmed by 0.78 to 1.40 mV.
Beyond the range (±60 mV) the residual grows to 4.3 mV and the well reaches 0.66 V; the largest
source-to-well forward bias over every case was 0.166 V (1.08 V, 0 C), against the 0.4 V row. In the
full run, at ss_cold, the ±40 mV trims left 1.6 to 4.3 mV and the ±60 mV trims up to 18.1 mV: the
loop does not settle within the 300 trim clocks there (see `doc/failures/comparator.md`).

## Area

The macro is not drawn yet. The schematic holds about 0.009 mm² of cmim (both DAC arrays 0.0026 mm²,
vref decoupling 0.0025 mm², averagers 0.0013 mm² and hold capacitors 0.0027 mm², summed from the
capacitor sizes in `cells/`). The plan is a drawn core of 0.015 mm² and a macro of about 0.06 mm².

## Results

All rows below are on the schematic. "Full run" is one `signoff run signoff/awasar.toml` on this
machine (the run that the pending list was checked against); "sim" is `signoff sim
signoff/awasar.toml BENCH --corner CORNER`. Worst values over the points and samples each row names.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Ramp, worst code error, 16 points | 1.5 LSB | 0.25 (nominal), 0.75 and 0.25 (two samples) | 128 and 129: misses | 0.75 and 0.25 | full run |
| Wake, pd release to first valid code | 2 us | 1.688 us | 1.689 us | 1.688 us | full run |
| Active power at 25 MS/s, transistors | 1.2 mW | 0.438 mW | 0.30 mW (codes wrong) | 0.79 mW | full run |
| Power-down current | 1 uA | 0.171 uA | | | sim pd, tt |
| Offset after trim, sigma of 30 samples | 4 mV | no figure | no figure | no figure | full run |
| Offset before trim, sigma of 30 samples | printed | no figure | no figure | no figure | full run |
| Forward bias of the input pair, worst | 0.4 V | 0.166 V | 0.134 V | 0.116 V | full run |
| Trim-loop phase margin, worst | 45 deg | 55.1 deg | 57.0 deg | 53.0 deg | full run |
| Bias start-up to 2% | 400 ns | 149 ns | 167 ns | 124 ns | full run |
| Held-trim drift in 10 us at 105 C | 1 mV (stretch) | 0.73 mV | 0.10 mV | 3.03 mV | full run |
| Error-amplifier DC gain, 40 mV trim | 60 dB (plan) | 59.6 dB | 61.1 dB | 57.3 dB | full run |
| Late decisions in the bit cells | 0 (own row) | 0 | 0 | 0 | full run at tt and ff_hot; sim bitcells at ss_cold |

The offset rows have no figure because the latch leaves decisions unresolved near its trip point: in
the full run 10 of 30 samples at tt, 19 at ss_cold and 1 at ff_hot gave decisions that disagree over
more than the offset script's 2 mV, and 3, 4 and 4 samples stopped with a time step too small while
the latch strobed near balance. Over only the samples that gave a value, the trimmed sigma was 2.87 mV
(17 at tt), 2.97 mV (7 at ss_cold) and 3.06 mV (25 at ff_hot); these are not the row's figure, since
the samples left out are the ones nearest balance. The ss_cold ramp misses for the reason given in
`doc/failures/integration.md`: the latch takes 1.4 to 1.8 ns at ss_cold even for large inputs, and
the first trial starts late.
