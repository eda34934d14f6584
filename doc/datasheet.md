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
  In power-down the top plates sit at vcm and every bottom plate at vss, so vref and vcm should stay
  connected.
- After pd falls, the first valid code comes about 1.66 us later (below). Codes before ready are not given.
- The held trim stays within 0.5 mV of its trimmed value for about 1400 clocks at 1.32 V and 105 C,
  so ready falls 1400 clocks after it rose and the conversions stop. The macro must then be woken
  again (pd high, then low).
- The ideal transfer is code = floor(x) with x = (vinp − vinn + 0.6 V)/LSB, so the code changes from
  k − 1 to k at x = k.

## Wake timing

The controller counts the wake in clocks. The times are from `signoff sim signoff/awasar.toml
ctrl_smoke --corner tt`, which runs the co-simulated controller alone, and are measured from pd falling
at the pin.

| Step | Clocks | Ends after pd falls | What happens |
|---|---|---|---|
| release | 2 | 8 ns | clock gate opens on a low phase, reset leaves the two-flop synchroniser |
| bias | 64 | 262 ns | bias starts, both wells at vdd, top plates at vcm |
| detect | 8 | 294 ns | strobes at equal inputs; pol is the majority of the last 7 decisions |
| trim | 330 | 1614 ns | error amplifier on; a coarse phase with the averagers bypassed, then the fine loop through them |
| hold | 2 | 1622 ns | output stage off, then the amplifier one clock later |
| first code | 10 | 1662 ns | ready rises with the first sample clock; valid marks the first code |

Each conversion tracks the inputs for 1.5 clocks, from the rising edge that starts it to the falling
edge in the middle of its second clock, and then decides one bit a clock from the MSB down. In the
ramp deck the whole circuit gave its first valid code 1.664 us after pd fell at tt and 1.665 us at
ss_cold in both mismatch samples (`signoff sim signoff/awasar.toml ramp --corner tt` and `--corner
ss_cold`, schematic).

## Trim range

The trim bench injects an offset in series with one input and trims it, at vdd 1.08 and 1.32 V and at
0 and 105 C. With 280 trim clocks (`signoff sim signoff/awasar.toml trim --corner X`, schematic),
±40 mV ends within 1 mV at 7 of the 12 points and within 1.52 mV at every point but ff 1.08 V 105 C
(2.96 mV). ±60 mV is within reach at 0 C and at 1.32 V, and beyond it at 1.08 V and 105 C, where
the residual reaches 8 to 15 mV. The largest source-to-well forward bias over every case was
0.226 V (ss_cold, 1.08 V, 0 C), against the 0.4 V row. The full table is in `doc/failures/trim.md`.

## Area

The macro is not drawn yet. The schematic holds about 0.012 mm² of cmim (both DAC arrays 0.0026 mm²,
vref decoupling 0.0025 mm², averagers 0.0013 mm² and hold capacitors 0.0053 mm², summed from the
capacitor sizes in `cells/`). The plan is a drawn core of 0.015 mm² and a macro of about 0.06 mm².

## Results

All rows below are on the schematic, from `signoff sim signoff/awasar.toml BENCH --corner CORNER`
("sim") or from the `signoff run` of one `.ci/run` on a clean clone ("CI"). Worst values over the
points and samples each row names.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Ramp, worst code error, 16 points, two mismatch samples | 1.5 LSB | 0.25 and 0.25 | 0.25 and 0.25 | 0.75 and 0.25 | CI |
| Wake, pd release to first valid code | 2 us | 1.6644 us | 1.6645 us | 1.6644 us | CI |
| Active power at 25 MS/s, transistors | 1.2 mW | 0.524 mW | 0.367 mW | not run | CI at tt, sim ramp at ss_cold |
| Power-down current into vdd, vref and vcm | 1 uA | 0.188 uA | | | CI |
| Offset after trim, sigma of 30 samples | 4 mV | 2.05 mV | 2.02 mV | 2.65 mV | sim offset |
| Offset after trim, mean of 30 samples | ±0.5 mV (own row) | −0.37 mV | −0.07 mV | −0.24 mV | sim offset |
| Offset before trim, sigma of 30 samples | printed | 5.14 mV | 3.93 mV | 7.44 mV | sim offset |
| Forward bias of the input pair, worst | 0.4 V | 0.172 V | 0.226 V | 0.130 V | sim trim, 280 trim clocks |
| Trim-loop phase margin, worst | 45 deg | see note | see note | 47.2 deg | sim loop |
| Latch, strobe to done at 0.5 mV | 0.8 ns (plan) | 0.569 ns | 0.781 ns | 0.497 ns | sim latch |
| Preamplifier gain | 2.7 to 3.5 (plan) | 3.26 | 3.25 | 3.01 | sim latch |
| Sampling network time constant, worst level | 0.95 ns (plan) | 0.434 ns | 0.897 ns | 0.355 ns | sim switches |
| Held-trim drift in 10 us at 105 C | 1 mV (stretch) | 0.07 mV | 0.002 mV | 0.34 mV | sim hold, and CI at ff_hot |
| Late decisions in the bit cells | 0 (own row) | 0 | 0 | 0 | sim bitcells |

The phase margin is at least 47.2 degrees over every corner, supply and temperature (worst at
ff_hot, 1.32 V, 0 C, with 40 mV of trim); the per-point table is in `doc/failures/trim.md`. The
forward bias column gives the worst of the four supply and temperature points at each corner.
