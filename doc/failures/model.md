# Design failures found by the model

## Sampling gates distort a near-Nyquist sine at ss_cold

The first model bench at ss 1.08 V 0 C gave an SNDR of 44.87 dB and an SFDR of 47.19 dB (hand run
of `python3 -m model.bench` on the netlist of `signoff sim ... model --corner ss_cold`), against the
specification's 46 dB. At tt it gave 49.56 dB and at ff_hot 49.46 dB.

The cause is the sampling gates. At ss 1.08 V 0 C both devices of a gate are near threshold around
0.5 to 0.55 V, and the model bench's DC sweep gave 183 ohm for one side's gates there against 5 ohm
at 0 V. The bottom plates follow a 12.5 MHz input with a lag of R(v) C, and the sum of the two
sides' lags changes with the signal, so the sine comes back with a third harmonic. Everything else
in the model costs little at ss_cold. With the same parameters but a flat 100 ohm gate the model
gave 49.60 dB, with the comparator noise removed 44.97 dB, and with the gate resistance halved
47.86 dB.

The fix doubles both devices of every sampling gate to 1.2 um a unit, with twice the fingers. The DC
settling of the first cut only needed 0.6 um a unit, so the comment in `cells/cdac_plate.sp` now
gives the distortion as the reason.

| Attempt | Change | Model at ss_cold | Transistor ramp | Outcome |
|---|---|---|---|---|
| 1 | both devices of every sampling gate from 0.6 to 1.2 um a unit | 47.89 dB, SFDR 53.20 dB, gates 91 ohm at worst (`signoff sim ... model --corner ss_cold`) | ss_cold, no mismatch: 0.25 LSB, wake 1.3446 us, 23.0 CPU-minutes (`signoff sim ... ramp --corner ss_cold --samples 0`); agreement at tt and ss_cold 0 LSB; sampling network 0.726 ns against 0.897 ns at ss_cold, sample_l now loaded with 910 fF (sim switches) | kept |

## Codes one low below mid-scale at ff_hot

The agreement bench at ff_hot found the transistor ramp with no mismatch one code below floor(x) for
x = 32.25 to 112.25 (and for 16.25 with the new gates), while every code from 128.25 up was
floor(x). The ramp error is 0.75 LSB, within the row, and the model, which sees a residual offset
of 0.36 mV there, gives floor(x), so the two are 1 LSB apart (sim agreement at ff_hot). The same
deck on a copy with the old sampling gates gave the same codes up to x = 192.25 and then stopped
with "timestep too small" at 1.95259 us, as it always had, so the wider gates did not cause the
shift. A shift of more than 1.2 mV that appears only with the MSB at 0 points at the DAC rather
than the comparator, but the cause is not located. It is listed as `ramp_ff_hot_low_codes`.
