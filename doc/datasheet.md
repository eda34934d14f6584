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

WAKE_FROM_RAMP

## Trim range

The trim bench injects an offset in series with one input and trims it, at vdd 1.08 and 1.32 V and at
0 and 105 C. At tt (`signoff sim signoff/awasar.toml trim --corner tt`), a 40 mV offset is held with
the selected well at 0.91 V (1.2 V, 27 C), and ±40 mV trims leave residuals within ±0.6 mV. Beyond the
range (±60 mV) the floor clamp stops the well, and the largest source-to-well forward bias over every
case was 0.166 V (1.08 V, 0 C). At ss_cold the ±40 mV trims at 1.32 V and the ±60 mV trims do not
settle within the 300 trim clocks (see `doc/failures/comparator.md`).

## Area

The macro is not drawn yet. The schematic holds about 0.009 mm² of cmim (both DAC arrays 0.0026 mm²,
vref decoupling 0.0025 mm², averagers 0.0013 mm² and hold capacitors 0.0027 mm², summed from the
capacitor sizes in `cells/`). The plan is a drawn core of 0.015 mm² and a macro of about 0.06 mm².

## Results

RESULTS_TABLE
