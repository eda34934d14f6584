# Coarse phase of the trim loop

For the first 190 to 740 ns of every trim the averagers are bypassed and the coarse output
stages (about 6 uA into loads of 24 units) run beside the fine ones. The loop is then closed
from the preamplifier outputs straight into the error amplifier, without the averager's pole,
and its gain is set by the coarse transistor's transconductance rather than the fine one's.
loop_stability only measured the fine phase.

## Coarse loop measured

The loop bench now runs two more cases, +40 and -40 mV, with the fine timer held off: 1 ohm
from the timer's ramp (xdut.xtrm.fine_ramp) to vss keeps fine low, so bypass, coarse and the
coarse enables stay asserted at DC. The other well is pinned at vdd in these cases, where the
coarse phase starts it. It is outside the loop, and at ff_hot and 0 C its coarse reference copy
outpulls its 24-unit load at g1 = da, so unpinned it ran onto the floor and took the selected
well's operating point with it. The same pinned sweep and Tian probe then give the coarse
loop's margin (`coarse_phase_margin_deg`, row coarse_loop_stability, at least 45 degrees). The
coarse cases print no finite-gain residual, because the fine phase sets the final one.

The first cell gave 12 to 26 degrees. The coarse loop crossed over at 1.7 to 3.6 MHz, six to
eight times the fine loop and probably above the pole of the first stage's output g1. This is
in line with the -8.8 mV overshoot at the preamplifier outputs that the trim notes record at
the end of the coarse move.

## Fix

XCL, a 0.15/15 um NMOS from g1 to da that coarse turns on, lowers g1's impedance in the coarse
phase alone, so the coarse crossover falls below the pole at g1 and the fine phase is left as
it was. The lower coarse gain lets the coarse move end further from its target, which the
fine phase could not pull in at ff 1.08 V 105 C within the trim, so the fine timer's capacitor
XFLC went from 0.8 to 1.2 pF.

| Attempt | Coarse margin (deg) | Fine margin (deg) | Trim, ±40 mV | Result |
|---|---|---|---|---|
| first cell | 16.9 at tt 1.08 V 0 C, 12.0 at ff 1.32 V 105 C | 55.6, 57.8 | 2.77 mV at worst (ss 1.08 V 105 C) | fails coarse_loop_stability and trim_residual |
| series RC (160 kohm, 1 pF) from g1 to vss | 48.1, 41.1 | 38.7, 38.1 | not run | the lower pole at g1 costs the fine loop its margin |
| XCL 0.15/6 um | 84.3, 78.5 | 55.6, 57.8 | up to 2.0 mV on the schematic at ff 1.08 V 105 C | coarse move ends too short |
| XCL 0.15/15 um | 70.7, 55.8 | 55.6, 57.8 | 3.03 mV at ff 1.08 V 105 C, within 0.78 mV at the other 11 points | fine phase too short at ff 1.08 V 105 C |
| XCL 0.15/25 um | not run | not run | 2.54 mV at ff 1.08 V 105 C | |
| XCL 0.15/15 um, XFLC 1.2 pF | 71.0, 60.1 | 55.0, 57.1 | 0.55 mV at ff 1.08 V 105 C | kept |

The margins of the attempts are from hand runs of the loop deck on the extracted netlist of
the first cell with the device added (tt 1.08 V 0 C and ff 1.32 V 105 C), the trims from
`signoff sim signoff/awasar.toml trim` on the extracted core or from the same deck with the
capacitor changed by hand in its extracted netlist.

## Figures of the present cell

`signoff sim signoff/awasar.toml loop --corner tt,ss_cold,ff_hot -j 1`, extracted. The fine
margin is the smaller of the ±40 mV cases (the ±1 mV cases give more), the coarse margin the
smaller of its two cases.

| Corner, vdd, temp | Fine margin (deg) | Coarse margin (deg) | Coarse crossover (MHz) |
|---|---|---|---|
| tt, 1.08 V, 0 C | 55.0 | 71.0 | 1.20 |
| tt, 1.08 V, 105 C | 61.4 | 62.4 | 1.37 |
| tt, 1.32 V, 0 C | 52.7 | 76.0 | 1.15 |
| tt, 1.32 V, 105 C | 59.0 | 63.6 | 1.64 |
| ss_cold, 1.08 V, 0 C | 60.9 | 73.9 | 0.80 |
| ss_cold, 1.08 V, 105 C | 65.8 | 64.7 | 1.05 |
| ss_cold, 1.32 V, 0 C | 58.1 | 79.4 | 0.73 |
| ss_cold, 1.32 V, 105 C | 62.5 | 66.8 | 1.25 |
| ff_hot, 1.08 V, 0 C | 52.1 | 66.5 | 1.82 |
| ff_hot, 1.08 V, 105 C | 59.8 | 60.0 | 1.77 |
| ff_hot, 1.32 V, 0 C | 50.2 | 70.5 | 1.88 |
| ff_hot, 1.32 V, 105 C | 57.1 | 60.1 | 2.12 |

loop_stability, coarse_loop_stability and trim_gain_residual (0.131 mV at worst) now hold in
all 48 and 24 cases. The -1 mV case at ff 1.32 V 0 C, whose ac used to miss the swept
operating point, lands on it since the floor's series clamp went in.

The trim deck's residuals with the present cell (`signoff sim signoff/awasar.toml trim
--corner CORNER -j 1`, extracted) are the largest over 0, ±1, ±5 and ±40 mV.

| Corner, vdd, temp | Residual (mV) |
|---|---|
| tt, 1.08 V, 0 C | 0.480 |
| tt, 1.08 V, 105 C | 0.492 |
| tt, 1.32 V, 0 C | 0.500 |
| tt, 1.32 V, 105 C | 0.411 |
| ss_cold, 1.08 V, 0 C | 0.421 |
| ss_cold, 1.08 V, 105 C | 0.613 |
| ss_cold, 1.32 V, 0 C | 0.647 |
| ss_cold, 1.32 V, 105 C | 0.616 |
| ff_hot, 1.08 V, 0 C | 0.220 |
| ff_hot, 1.08 V, 105 C | 0.550 |
| ff_hot, 1.32 V, 0 C | 0.163 |
| ff_hot, 1.32 V, 105 C | 0.630 |

trim_residual now holds at all 12 points (0.647 mV at worst, ss 1.32 V 0 C), where the first
cell missed it at four. signoff/comparator.toml gives the same loop figures (`signoff sim
signoff/comparator.toml loop --corner tt,ss_cold,ff_hot -j 1`).
