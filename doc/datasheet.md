# awasar datasheet

awasar converts a differential input of ±0.6 V into an 8-bit offset-binary code at 25 MS/s from a
250 MHz clock, in IHP SG13G2 at 1.2 V. Each conversion takes 10 clocks: 2 to sample and 8 to decide.
The macro sleeps while pd is high and needs no stored calibration. After pd falls it starts its
bias, lets the comparator trim its own offset by pulling down the n-well of the weaker input device,
holds that well on a capacitor and then converts back to back with ready high.

Every figure below names the run that made it and says whether it comes from the model, the
schematic or an extracted layout. The comparator core is drawn and simulated as extracted from its
layout. The DAC, bias and clock generator are schematics with estimated wire loads, and the
controller is its RTL (co-simulated in ngspice) or its routed netlist. "sim BENCH" means `signoff
sim signoff/awasar.toml BENCH --corner CORNER` on the present circuits, and "CI of 7dafee1" the
`signoff run` of a clean-clone CI of that commit, whose comparator and trim loop are the present
ones. The corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C) and ff_hot (ff, 1.32 V, 105 C).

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

- pd must be high while vdd ramps up, so that the controller is reset and both wells are charged to
  vdd. In power-down the top plates sit at vcm and every bottom plate at vss, so vref and vcm should
  stay connected.
- The inputs are sampled on the capacitor arrays (2.2 pF a side) through the sampling gates. The
  benches drive each input through 100 ohm, and the figures below assume that source.
- After pd falls, the first valid code comes 1.344 us later. Codes before ready are not given.
- The first code after each wake is decided while vbp, the preamplifier's bias, is still 54 to
  89 mV low after the end of the trim (CI of 942277e). At ff_hot without mismatch it came out one
  LSB low. Discard the first code after ready until this is repaired.
- The held trim stays within 0.5 mV of its trimmed value for about 1400 clocks at 1.32 V and 105 C,
  so ready falls 1400 clocks after it rose and the conversions stop. The macro must then be woken
  again (pd high, then low).
- The ideal transfer is code = floor(x) with x = (vinp − vinn + 0.6 V)/LSB, so the code changes from
  k − 1 to k at x = k. data is valid from the clock edge that raises valid until the next load.

## Wake timing

The controller counts the wake in clocks. The times come from sim ctrl_smoke at tt, which runs the
co-simulated controller alone, and are measured from pd falling at the pin.

| Step | Clocks | Ends after pd falls | What happens |
|---|---|---|---|
| release | 2 | 8 ns | clock gate opens on a low phase, reset leaves the two-flop synchroniser |
| bias | 64 | 262 ns | bias starts, both wells at vdd, top plates at vcm |
| detect | 8 | 294 ns | strobes at equal inputs; pol is the majority of the last 7 decisions |
| trim | 250 | 1294 ns | error amplifier on; a coarse phase with the averagers bypassed, then the fine loop through them |
| hold | 2 | 1302 ns | output stages off, then the amplifier one clock later |
| first code | 10 | 1342 ns | ready rises with the first sample clock; valid marks the first code |

In the whole circuit the first valid code came 1.3444 us after pd fell at tt, 1.3446 us at
ss_cold and 1.3444 us at ff_hot (ramp of sim agreement, no mismatch, extracted core).

![Wake in the ramp deck at tt](wake.png)

The trim moves each well by only a few tens of millivolts at tt, because the reference well is
trimmed along with the selected one. The plot below zooms into the trim of the same run. The coarse
phase pulls the wells down from about 0.42 us, the fine loop through the averagers takes over from
0.9 us, and the wells are held from 1.3 us.

![Trim transient at tt](trim_transient.png)

## Trim range

The trim bench injects an offset in series with one input and trims it with the controller's 250
trim clocks, at vdd 1.08 and 1.32 V and at 0 and 105 C (trim runs of the CI of 942277e, extracted
core). The table gives, for each corner, the residual offset read 40 ns after ready at the worst of
the four points, for each injected offset of either sign, read from the run logs.

| Injected offset | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0 | 0.17 mV | 0.16 mV | 0.19 mV |
| +1 mV / −1 mV | 0.28 / 0.03 mV | 0.34 / 0.06 mV | 0.29 / 0.10 mV |
| +5 mV / −5 mV | 0.49 / 0.32 mV | 0.65 / 0.43 mV | 0.55 / 0.22 mV |
| +40 mV / −40 mV | 0.50 / 0.32 mV | 0.62 / 0.54 mV | 0.63 / 0.24 mV |
| +60 mV / −60 mV | 0.55 / 1.02 mV | 0.87 / 1.16 mV | 0.90 / 0.19 mV |
| largest offset trimmed within 1 mV at all four points | ±40 mV (+60 mV too) | ±40 mV | ±60 mV |

Offsets of 150 and 300 mV of either sign lie far beyond the range. There the well runs onto the
floor clamp, which holds it within 0.032 V of the floor, and the largest source-to-well forward
bias over every case was 0.357 V (ff 1.32 V 0 C), against the specification's 0.4 V.

## Offset

Over 30 mismatch samples at each corner the trimmed offset has a sigma of 1.59 mV at tt (4.41 mV
before the trim), 1.58 mV at ss_cold (4.08 mV) and 1.65 mV at ff_hot (5.74 mV), against the
specification's 4 mV (offset runs of the CI of 942277e, extracted core). The trimmed mean is
-0.070 mV at tt, -0.157 mV at ss_cold and -0.024 mV at ff_hot (sim offset at each corner on the
same circuits).

![Offset before and after the trim, 30 samples at tt](offset_histogram.png)

## Dynamic and static performance

Long records use the Python model (`model/`). It converts one sample at a time as the circuit does:
the bottom plates track the input through the 100 ohm source and the sampling gates, take kT/C noise
and are held; each trial sets the top plates by charge sharing over the capacitors, each unit drawn
with the kit's cmim mismatch (1% um over the root of the area, fixed seed); the comparator sees the
settled difference plus the part of the last step not yet settled, its residual offset and fresh
noise. Its parameters come from block simulations that the model bench makes at the same corner: the
unit capacitor from an ac analysis, the sampling gates' resistance against input voltage from a DC
sweep, the settling at the first strobe from the MSB trial of a short step deck and the
preamplifier's time constant, the residual offset from the trim deck's case with no injected offset,
and the comparator's input-referred noise from `.noise`. The noise is an estimate from `.noise`,
because the comparator is clocked and ngspice has no periodic noise analysis, and it counts the
preamplifier and its loads, not the latch's regeneration.

| Figure (model) | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| SNDR, full-scale sine at 12.49 MHz, 4096 codes | 46 dB | 49.58 dB | 47.89 dB | 49.51 dB |
| ENOB | | 7.94 | 7.66 | 7.93 |
| SFDR | | 68.8 dB | 53.2 dB | 70.4 dB |
| worst DNL, 64 codes a step | | −0.156 LSB | −0.141 LSB | 0.110 LSB |
| worst INL, end-point | | 0.141 LSB | 0.125 LSB | −0.100 LSB |
| comparator noise, estimate from .noise | | 0.336 mV rms | 0.314 mV rms | 0.405 mV rms |
| residual offset after a trim, no mismatch | | 0.026 mV | 0.087 mV | 0.363 mV |
| sampling gates, worst resistance a side | | 14.7 ohm | 91.2 ohm | 5.2 ohm |

The figures are from sim model at each corner. At ss_cold the sampling gates limit the SNDR: their
resistance peaks near 0.55 V, where both devices are near threshold, and the changing lag puts a third
harmonic on a fast sine (SFDR 53.2 dB). The spectrum and the linearity below are at ss_cold.

![Model spectrum at ss_cold](model_spectrum.png)

![Model DNL and INL at ss_cold](model_linearity.png)

On the transistors, the 16-step full-scale ramp lands every code within 0.25 LSB of its ideal
value in both mismatch samples at tt and ss_cold and in sample 2 at ff_hot (sim ramp at each
corner). Sample 1 at ff_hot stops with "timestep too small" in its conversions, which is open. The model converts the same 16 inputs at the same corner within 0 LSB of the transistors at
tt and ss_cold and within 1 LSB at ff_hot (sim agreement). At ff_hot with no mismatch the transistors
give codes one below floor(x) for x = 32.25 to 112.25, so the ramp error there is 0.75 LSB. This
happens with the old sampling gates too, and its cause is not located yet.

## Power

| Figure | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Analog power at 25 MS/s, reference and vcm charge included | | 0.611 mW | 0.436 mW | 1.013 mW | ramp of sim agreement, extracted core |
| Controller power at 25 MS/s | | 0.458 mW | | | sim flow, routed netlist, typical Liberty |
| Total at 25 MS/s | 1.2 mW | 1.069 mW | | | sum of the two |
| Power-down current into vdd, vref and vcm | 1 uA | 0.205 uA | | | sim pd, controller's gate netlist included |

The controller's power comes from OpenSTA on the routed netlist with its extracted parasitics, with
every pin's activity taken from a gate-level simulation of back-to-back conversions. About two
thirds of it is the clock pins of the flops that run on the free 250 MHz clock (pointer, tracking,
strobe enable and valid) and the clock tree.

## Area

The comparator core is drawn (`make layout`, picture below) and measures 52,133 um²
(`comparator.area_um2` of `signoff run signoff/comparator.toml` in the CI of 942277e). The routed
controller has a core of 9,859 um² (sim flow, 41% used). The rest of the macro is not drawn. Its
schematic holds about 0.0051 mm² of cmim (both DAC arrays 0.0026 mm² and the vref decoupling
0.0025 mm², summed from the capacitor sizes in `cells/`). With the DAC's switches and the clock
generator, the macro comes to about 0.09 mm², an estimate and not a drawn figure.

![Drawn comparator core](comparator_layout.png)
