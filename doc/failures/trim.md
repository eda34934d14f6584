# Body-trim loop design failures

The trim loop pulls down the n-well of the weaker input device until the averaged preamplifier
outputs balance, and the well is then held on its capacitor. The trim now runs in two phases.
For the first 500 to 700 ns the averagers are bypassed and a coarse output stage with a few uA
of pull-down and about 0.2 uA of pull-up moves the well most of the way. The fine phase that
follows has the averagers in the loop and only the fine output stage, with tens of nA at rest,
and it is the phase that the loop bench measures. These notes give each problem we met on the
way there, with its cause and the fix, or the state it was left in. Every figure is from the
schematic.

## Over-trim with no offset

With no offset the first cut left the selected well about 7 mV below vdd, whichever well
detect chose. Two terms add up. When the trim starts, the error amplifier's mirror is still
charging, so g1 rises to the rail for a few tens of ns, and the output transistor shares the
well's charge with its floating source. This took 8 mV off the well in the first 0.2 us. The
well then sits against vdd, where the load of the output stage is in triode, and the only way
back up is for the error to turn the output transistor off. With a first-stage gain of 21 this
costs about 0.5 mV at the input, and the creep back is slow because the pull-up is tens of nA.

g1 is now held at vss until the output stages are enabled, about 100 ns after the amplifier
(an RC timer on the amplifier's own supply), and the averagers follow the preamplifier from
release, so the amplifier starts from the real error. The mirror is self-cascoded, which
raised the first-stage gain to about 46. In the trim bench at 0 mV the residual is now -0.32
to -0.59 mV at 0 C and -0.69 to -1.52 mV at 105 C (280 trim clocks), where g1 - da is -50 to
-100 mV at the hold instant, so the amplifier is pushing the well up and the rail still costs the rest. This is
still open at 105 C. More first-stage gain (a self-cascoded pair as well) is the next step,
and it must come with a lower fine crossover.

## Overshoot from the averager's lag

The output transistor works in weak inversion, so its current grows exponentially with g1,
and the amplifier is saturated for any error above about 0.5 mV. With the averagers in the
loop, the well keeps moving for about one averager time constant after the averaged error has
crossed zero. At tt with 5 uA of pull-down the well overshot by about 150 mV (25 mV at the
input), and the pull-up of the first cut, a few nA, could not bring it back within the trim.
A faster loop cannot fix this, and a slower pull-down makes the 0.3 V move too long.

The averagers are now bypassed by a switch during a coarse phase, so the loop sees the
preamplifier directly and stops within a few ns of the zero crossing. The coarse stage has its
own load of eight units, so it ends slightly short of the target and the fine phase only pulls
down. A residual of a few mV over the target would take the fine pull-up microseconds to undo.

## Bias gating through vbp

The first cut switched the gates of the amplifier's current sources between vbp and vdd.
Each trim start then dumped the gates' charge into the bias, and at ss_cold vbp took about
300 ns to settle, so the amplifier and the timers started late. The current sources now keep
their gates on vbp, and one PMOS switch cuts their supply (vdde).

## Load bias that never settled

The load bias vbp2 came from one copy of the output transistor feeding a diode. With wide
loads on vbp2 and tens of nA in the copy, vbp2 needed about 20 us to fall from vdd at ss_cold,
so the loads were off for the whole trim and no overshoot was ever pulled back. The replica is
now eight copies, and a unit sink pulls vbp2 down while the output stages wait to start.

## Wells not charged at the trim start

With the hold PMOS at 0.5/1 um the hold capacitor was still charging at 500 nA when the trim
started at tt, and the selected well started 3 mV below vdd. The hold PMOS is now 1/0.5 um.

## Operating point of the loop bench

The loop bench holds the trim controls high at DC and breaks the loop with a Tian probe
between the comparator's hold and well ports. At ss_cold its operating point with 40 mV of
offset failed through gmin stepping, source stepping and then ngspice's transient operating
point, because the source nodes of the disabled coarse transistors float. The bench now sets
`rshunt=1e12` (1 pA/V on every node, against tens of nA in the loop) and gives nodesets for the
latch keepers, the wells near their trimmed level and the amplifier's nodes. The operating
point then comes from gmin stepping, with no source stepping and no transient operating point.

## Residual read during the bias recovery

When trim_amp falls, the supply switch of the amplifier opens and vbp moves for about 30 ns,
which shows as a few mV on the preamplifier outputs. Read 10 ns after ready, the residual
looked 1 to 5 mV worse than it is. The trim and hold benches read it 40 ns after ready.

## Loop stability

The loop bench gives the following at 1 mV and 40 mV of offset with pol = 1 (the pol = 0 runs
agree within 2.6 degrees), from `signoff sim signoff/awasar.toml loop --corner X --at vdd=V
--at temp=T` on the schematic. At 1 mV the selected well is within 10 mV of vdd, where the load
is in triode, and at 105 C at ff the loop gain stays below 1 there. The error amplifier's DC
gain is v(hold)/(ea_a - ea_b) at DC.

| Corner, vdd, temp | 1 mV: crossover, margin (deg) | 40 mV: crossover, margin (deg) | DC gain at 40 mV (dB) |
|---|---|---|---|
| tt, 1.08 V, 0 C | 207 kHz, 95.2 | 530 kHz, 52.7 | 69.1 |
| tt, 1.08 V, 105 C | 83 kHz, 129.9 | 421 kHz, 63.8 | 65.9 |
| tt, 1.32 V, 0 C | 237 kHz, 93.8 | 601 kHz, 49.2 | 70.6 |
| tt, 1.32 V, 105 C | 117 kHz, 124.6 | 537 kHz, 58.2 | 67.0 |
| ss_cold, 1.08 V, 0 C | 131 kHz, 94.5 | 344 kHz, 59.0 | 68.4 |
| ss_cold, 1.08 V, 105 C | 88 kHz, 112.6 | 307 kHz, 66.3 | 67.2 |
| ss_cold, 1.32 V, 0 C | 182 kHz, 90.3 | 463 kHz, 51.5 | 72.5 |
| ss_cold, 1.32 V, 105 C | 115 kHz, 110.0 | 396 kHz, 60.9 | 69.1 |
| ff_hot, 1.08 V, 0 C | 303 kHz, 98.9 | 748 kHz, 51.2 | 65.9 |
| ff_hot, 1.08 V, 105 C | no crossover | 477 kHz, 68.4 | 61.7 |
| ff_hot, 1.32 V, 0 C | 333 kHz, 98.6 | 845 kHz, 47.2 | 67.0 |
| ff_hot, 1.32 V, 105 C | no crossover | 671 kHz, 59.4 | 63.8 |
The first version of the fine stage crossed over at 1.9 MHz at 40 mV with 10 degrees of margin
at tt, because the fine transistors' gate area put a pole on g1 near 3 MHz on top of the
averager. The hold capacitors went from 2 pF to 4 pF and the fine transistors from 0.15/8 um to
0.15/24 um, which brought the worst margin to 47.2 degrees (ff_hot, 1.32 V, 0 C). The design
margin of 60 degrees is met at small trim everywhere, and at 40 mV only at 105 C.

## Hold drift

The first cut's hold drift at ff_hot (3.03 mV in 10 us) came from the off loads and hold
transistors at vdd leaking onto 2 pF. The loads now sit behind a series switch, so they leak
through a stack, and the hold capacitors are 4 pF.

Strobing the comparator at 250 MHz for the whole 2500-clock window took more than 13 CPU-minutes
at ff_hot. The hold bench now converts for the first 400 clocks (strobes at 250 MHz, top plates
stepping through a binary search from 300 mV) and holds with the inputs at vcm for the rest of
the 10 us. The window within 0.5 mV is extrapolated from the largest offset change over the
converting part. Its first read came 4 ns after ready, inside the 30 ns that vbp needs to
recover when the amplifier's supply opens, and showed a false 0.9 mV of drift. The first read
is now 11 clocks after ready.

| Corner, 105 C | Residual at ready (mV) | Largest change, 400 converting clocks (mV) | Window within 0.5 mV (clocks, extrapolated) | Drift in 10 us (mV) | Well move in 10 us (mV) |
|---|---|---|---|---|---|
| tt | 0.41 | 0.14 | 1378 | 0.07 | -0.43 |
| ss_cold (1.08 V) | 0.99 | 0.12 | 1609 | 0.002 | -0.88 |
| ff_hot (1.32 V) | 1.50 | 0.14 | 1411 | 0.33 | 1.08 |

These come from `signoff sim signoff/awasar.toml hold --corner X --at temp=105` on the schematic
(about 5 CPU-minutes a run). The window was 2500 clocks, which is longer than the hold allows at
every corner, so the controller now ends it after 1400 clocks, from ff_hot. The well itself
moves only about 1 mV in 10 us, so most of the change while converting is not the held well.
This is still open.


## State of the trim

The trim bench runs the wake with the controller's counts (2 clocks of synchroniser, 64 of bias,
8 of detect with strobes, TRIM_CYCLES of trim, trim_drive falling one clock before trim_amp) and
reads the residual 40 ns after ready. The table gives the residual in mV for each case with
280 trim clocks, from `signoff sim signoff/awasar.toml trim --corner X --at vdd=V --at temp=T`
on the schematic. The wrong-polarity case keeps its own 5 mV by design and is left out. The
60 mV cases at 1.08 V and 105 C are beyond the range there and are run for the forward bias.

| Corner, vdd, temp | 0 | +1 | -1 | +5 | -5 | +40 | -40 | +60 | -60 | forward bias (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, 0 C | -0.47 | -0.19 | 0.19 | 0.10 | -0.09 | -0.33 | 0.42 | -0.87 | 1.21 | 0.172 |
| tt, 1.08 V, 105 C | -0.99 | -0.65 | 0.64 | -0.54 | 0.55 | 1.09 | -0.99 | 11.03 | -8.51 | 0.053 |
| tt, 1.32 V, 0 C | -0.45 | -0.14 | 0.13 | 0.24 | -0.24 | 0.07 | -0.04 | -0.51 | 0.58 | 0.016 |
| tt, 1.32 V, 105 C | -1.00 | -0.62 | 0.61 | -0.17 | 0.17 | -0.42 | 0.52 | 0.97 | -1.05 | 0.000 |
| ss_cold, 1.08 V, 0 C | -0.32 | -0.14 | 0.13 | -0.23 | 0.24 | -0.84 | 0.96 | -0.98 | 1.43 | 0.226 |
| ss_cold, 1.08 V, 105 C | -0.69 | -0.48 | 0.48 | -0.53 | 0.55 | 0.95 | -0.67 | 12.02 | -8.44 | 0.099 |
| ss_cold, 1.32 V, 0 C | -0.32 | -0.09 | 0.09 | -0.60 | 0.60 | -0.99 | 1.00 | -1.50 | 1.50 | 0.082 |
| ss_cold, 1.32 V, 105 C | -0.71 | -0.48 | 0.48 | -0.41 | 0.41 | -1.02 | 1.18 | -0.21 | 0.15 | 0.022 |
| ff_hot, 1.08 V, 0 C | -0.59 | -0.22 | 0.22 | 0.58 | -0.55 | 0.99 | -0.94 | 0.76 | -0.62 | 0.130 |
| ff_hot, 1.08 V, 105 C | -1.52 | -0.99 | 0.96 | -0.10 | 0.11 | 2.96 | -2.12 | 15.08 | -12.38 | 0.000 |
| ff_hot, 1.32 V, 0 C | -0.56 | -0.19 | 0.19 | 0.56 | -0.54 | 1.06 | -1.06 | 1.03 | -1.00 | 0.000 |
| ff_hot, 1.32 V, 105 C | -1.39 | -0.79 | 0.77 | 0.31 | -0.30 | 1.45 | -1.52 | 1.33 | -1.48 | 0.000 |
The forward_bias row is met at every point (0.226 V at most, at ss_cold 1.08 V 0 C). The ±40 mV
trims end within 1 mV at 7 of the 12 points, the ss_cold corner itself included (-0.84 and
0.96 mV at 1.08 V 0 C). They miss at ff_hot 1.32 V 105 C (1.45 and -1.52 mV), at the ff 1.08 V
105 C crossing (2.96 mV), and by up to 0.18 mV at ss 1.32 V 105 C, tt 1.08 V 105 C and ff 1.32 V
0 C. With 330 trim clocks the ss_cold point ends at -0.57 and 0.67 mV (hand run of the trim
bench), so the controller count is 330, for a wake of 1.66 us. With no offset the residual is
-0.32 to -1.52 mV, worst at 105 C, and the ±1 mV cases follow it. Both are still open. At hot corners the first-stage gain falls and the
fine phase runs out of time, so the next attempt is more first-stage gain with the fine
crossover held where it is.
