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
- After pd falls, the first valid code comes about 1.34 us later (below). Codes before ready are not given.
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
| trim | 250 | 1294 ns | error amplifier on; a coarse phase with the averagers bypassed, then the fine loop through them |
| hold | 2 | 1302 ns | output stages off, then the amplifier one clock later |
| first code | 10 | 1342 ns | ready rises with the first sample clock; valid marks the first code |

Each conversion tracks the inputs for 1.5 clocks, from the rising edge that starts it to the falling
edge in the middle of its second clock, and then decides one bit a clock from the MSB down. In the
ramp deck the whole circuit, with the comparator extracted from its layout, gave its first valid
code 1.3445 us after pd fell at ss_cold with no mismatch (`signoff sim signoff/awasar.toml ramp
--corner ss_cold --samples 0`).

## Trim range

The trim bench injects an offset in series with one input and trims it, at vdd 1.08 and 1.32 V and at
0 and 105 C, with the controller's 250 trim clocks (`signoff sim signoff/awasar.toml trim --corner
X`). On the schematic, ±40 mV ends within 0.82 mV at every point, and with no offset the residual is
within 0.05 mV. On the extracted core the largest residual within ±40 mV is 2.15 mV (ss_cold,
1.08 V, 105 C), and 4 of the 12 points are over 1 mV. ±60 mV is beyond reach at ff 1.08 V 105 C
(4.6 mV left on the schematic). The largest source-to-well forward bias over every case was
0.238 V on the extracted core (ss_cold, 1.08 V, 0 C), against the 0.4 V row. The full tables are in
`doc/failures/trim.md`.

## Area

The comparator core is drawn (`make layout`, picture in `doc/comparator_layout.png`) and measures
47,499 um² (`comparator.area_um2` from `signoff run signoff/comparator.toml` on the present core), about three times
the plan's 0.015 mm², because the wiring runs in channels between rows of single devices. The rest
of the macro is not drawn. Its schematic holds about 0.0051 mm² of cmim outside the comparator
(both DAC arrays 0.0026 mm² and vref decoupling 0.0025 mm², summed from the capacitor sizes in
`cells/`). If the rest takes the 0.045 mm² that the plan gives it, the macro comes to about
0.09 mm² with the present core, an estimate and not a drawn figure.

## Results

The comparator rows below are on the core as extracted from its layout, with the other blocks as
schematics. "CI" is the `signoff run` of one `.ci/run` on a clean clone of 7dafee1, whose circuits
and decks are the present ones, and "sim" is `signoff sim signoff/awasar.toml BENCH --corner
CORNER` on the same core. Worst values over the points and samples each row names.

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Ramp, worst code error, 16 points, two mismatch samples | 1.5 LSB | 0.25 and 0.25 | 0.25 and 0.25 | 0.25 (sample 2; sample 1 stopped) | CI |
| Ramp, no mismatch | 1.5 LSB | 0.25 | | | CI |
| Wake, pd release to first valid code | 2 us | 1.3444 us | 1.3446 us | 1.3444 us | CI |
| Active power at 25 MS/s, transistors | 1.2 mW | 0.588 mW | 0.420 mW | 0.990 mW | CI (tt is the row) |
| Power-down current into vdd, vref and vcm | 1 uA | 0.206 uA | | | CI |
| Offset after trim, sigma of 30 samples | 4 mV | 2.34 mV | 2.08 mV (29 of 30 resolve) | 2.54 mV | sim offset |
| Offset after trim, mean of 30 samples | ±0.5 mV (own row) | 0.558 mV | 0.773 mV (29) | 0.427 mV | sim offset |
| Offset before trim, sigma of 30 samples | printed | 4.45 mV | 3.30 mV (29) | 5.76 mV | sim offset |
| Forward bias of the input pair, worst | 0.4 V | | 0.239 V | | CI |
| Trim-loop phase margin, worst over 46 of 48 cases | 45 deg | 50.1 deg | 51.2 deg | 48.05 deg | sim loop |
| Latch, strobe to done at 0.5 mV | 0.8 ns (own row) | 0.777 ns | 1.248 ns | 0.635 ns | sim latch |
| Comparator trip point, no mismatch | ±0.1 mV (own row) | 0 mV | 0.045 mV | −0.05 mV | sim latch |
| Preamplifier gain | 2.7 to 3.5 (own row) | 3.25 | 3.25 | 3.01 | sim latch |
| Preamplifier time constant | 0.2 ns (own row) | 0.217 ns | 0.281 ns | 0.161 ns | sim latch |
| Held-trim drift in 10 us at 105 C | 1 mV (stretch) | | | 0.372 mV at worst | CI |

At ss_cold the latch takes 1.25 ns for 0.5 mV on the extracted core, against 0.75 ns on the
schematic, because of the drawn wiring on its regenerative nodes and clock, and one of the 30
offset searches there left comp undecided. One ramp run, mismatch sample 1 at ff_hot, stopped in
its conversions with "timestep too small", and its cause is not found yet. These rows are open in
`signoff/pending`. The schematic's own figures are in `doc/failures/`.
