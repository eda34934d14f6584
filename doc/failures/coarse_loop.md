# Coarse phase of the trim loop

For the first 190 to 740 ns of every trim the averagers are bypassed and the coarse output
stages (about 6 uA into loads of 24 units) run beside the fine ones. The loop is then closed
from the preamplifier outputs straight into the error amplifier, without the averager's pole,
and its gain is set by the coarse transistor's transconductance rather than the fine one's.
loop_stability only measured the fine phase.

## Coarse loop measured

The loop bench now runs two more cases, +40 and -40 mV, with the fine timer held off: 1 ohm
from the timer's ramp (xdut.xtrm.fine_ramp) to vss keeps fine low, so bypass, coarse and the
coarse enables stay asserted at DC. The same pinned sweep and Tian probe then give the coarse
loop's margin (`coarse_phase_margin_deg`, row coarse_loop_stability, at least 45 degrees). The
coarse cases print no finite-gain residual, because the fine phase sets the final one.

The coarse loop crosses over at 1.7 to 3.6 MHz, six to eight times the fine loop and probably
above the pole of the first stage's output g1, and its margin is far below 45 degrees. This is
in line with the -8.8 mV overshoot at the preamplifier outputs that the trim notes record at the
end of the coarse move. The fine cases in the same runs hold loop_stability at all 12 points
(50.96 degrees at worst, ff 1.32 V 0 C), including the -1 mV case at ff 1.32 V 0 C whose ac used
to miss the swept operating point before the floor's series clamp went in.

| Corner, vdd, temp | Fine margin, ±40 mV (deg) | Coarse margin, ±40 mV (deg) | Coarse crossover (MHz) |
|---|---|---|---|
| tt, 1.08 V, 0 C | 55.6 / 55.5 | 16.9 / 17.3 | 2.48 |
| tt, 1.08 V, 105 C | 62.9 / 62.0 | 17.7 / 17.6 | 2.30 |
| tt, 1.32 V, 0 C | 53.3 / 53.6 | 17.4 / 17.9 | 2.80 |
| tt, 1.32 V, 105 C | 59.5 / 59.8 | 17.2 / 17.9 | 2.82 |
| ss_cold, 1.08 V, 0 C | 61.4 / 61.2 | 25.6 / 25.7 | 1.72 |
| ss_cold, 1.08 V, 105 C | 67.0 / 66.2 | 24.0 / 23.4 | 1.77 |
| ss_cold, 1.32 V, 0 C | 58.4 / 58.7 | 24.8 / 25.2 | 1.98 |
| ss_cold, 1.32 V, 105 C | 62.8 / 63.1 | 21.8 / 22.3 | 2.24 |
| ff_hot, 1.08 V, 0 C | 53.0 / 52.8 | none | none |
| ff_hot, 1.32 V, 0 C | 51.0 / 51.3 | none | none |
| ff_hot, 1.08 V, 105 C | 62.2 / 60.5 | 12.9 / 13.6 | 2.95 |
| ff_hot, 1.32 V, 105 C | 57.8 / 57.9 | 12.0 / 13.4 | 3.60 |

The figures are from `signoff sim signoff/awasar.toml loop --corner CORNER -j 1` on the
extracted core. At ff_hot and 0 C the coarse phase has no operating point near the target. At
1.08 V the pinned sweep finds the well only at the floor, where the series clamp chokes the
pull-down and the loop gain is -32.5 dB, and at 1.32 V the pin current has no zero within
0.6 V of vdd. With the fine timer held off, the coarse stage there pulls the well onto the
floor even with 40 mV of offset, so at that corner the coarse move ends only by the timer and
the fine phase has to pull it back.

## State

The row coarse_loop_stability is missed at every point. The margin is about 17 degrees at tt,
22 to 26 degrees at ss_cold and 12 to 14 degrees at ff_hot and 105 C, and there is no coarse
operating point at ff_hot and 0 C. A fix
has to lower the coarse loop's crossover below the pole at g1 or move that pole up, for example
with a resistive load on g1 that only the coarse phase switches in, and it has to keep the
coarse move within its 190 to 740 ns, which the trim bench checks.
