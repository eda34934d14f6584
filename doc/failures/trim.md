# Body-trim loop design failures

The trim loop pulls down the n-well of the weaker input device until the averaged preamplifier
outputs balance, and the well is then held on its capacitor. The trim now runs in two phases.
For the first 190 to 740 ns the averagers are bypassed and a coarse output stage with a few uA
of pull-down and 0.3 to 1.3 uA of pull-up moves the well most of the way. The fine phase that
follows has the averagers in the loop and only the fine output stage, with tens of nA at rest,
and it is the phase that the loop bench measures. Since the third attempt the unselected well
follows a reference copy of the output stages instead of sitting at vdd (last section). These
notes give each problem we met on the way there, with its cause and the fix, or the state it
was left in. Every figure is from the schematic.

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

## Third attempt: reference stage on the other well

### What limited the second attempt

We traced both open rows to the output stages at hot corners rather than to the first-stage
gain alone. At ff 105 C the narrow fine transistor (0.15/24 um) runs in moderate inversion at
g1 = da (about 150 mV per e-fold of current against about 45 mV in weak inversion), so its
current only rises about 3.4 times between g1 = da and the highest g1 the first stage can
reach. With a load of three units that left almost no pull-down. At ff 1.32 V 105 C the 40 mV
trim sat with g1 near its top and 1.3 to 1.5 mV left, which is a static error and not the fine
phase running out of time. The first stage's gain is also only about 40 at ff 105 C and falls to
below 10 once g1 drops 80 mV under da, because the self-cascoded mirror leaves saturation.

Three more terms came from the coarse phase:

- The coarse transistor carried about 12 units at g1 = da at ff 105 C against a coarse load of 8,
  so the coarse phase ended past the target. With no offset it pulled the well 13 mV down,
  and the first stage could not take g1 low enough to stop it.
- The coarse timer runs from the bias current, and the coarse phase lasted 153 ns at ff 1.08 V
  105 C and 643 ns at ss 1.08 V 0 C. At ff 1.08 V 105 C the coarse phase ended 8 mV short and the
  fine stage slewed the rest at about 130 nA, which gave the 2.4 to 3 mV miss.
- The g1 pole lags the coarse phase by 50 to 80 ns at ss_cold, so a stronger coarse stage
  overshoots. A coarse transistor of twice the width gave -3.5 mV at ss 1.08 V 0 C.

A wider first stage did not help much. A self-cascoded input pair raised the peak gain from
43 to 52 and did nothing below da (DC sweep of the amplifier alone at ff 1.08 V 105 C). The other
figures in this subsection come from hand runs of a one-case copy of the trim bench with 330
trim clocks, on the schematic.

### What changed

The unselected well no longer sits at vdd. It gets its own copy of the fine and coarse output
stages with their gates at da, the first stage's balance level, and its own loads. With no
offset both wells then sag by the same amount and the loop settles at g1 = da, so the finite
gain and the triode load near vdd no longer leave a residual. With an offset the selected well
is measured against the reference well, which sits 20 to 45 mV below vdd, where the load is out
of deep triode. The reference sag takes 2 to 4 mV of trim range, and a ±60 mV trim still ends
within 0.65 mV except at ff 1.08 V 105 C.

| Change | Reason |
|---|---|
| XDFP, XDCP, XDFN, XDCN with enables XEDFP, XEDCP, XEDFN, XEDCN | reference copies of the fine and coarse transistors on the unselected well, gates at da |
| XC23 to XC26 (drive, coarse) | loads of both wells on during the trim and the coarse phase |
| XC10 is a NOR2 (hold_off), XC11 removed | both wells held at vdd only until the trim starts |
| fine loads 3 to 1.5 units | a full trim balances near g1 = da at ff 105 C |
| coarse loads 8 to 24 units | the coarse phase ends short of the target at every corner |
| first-stage tail 10 to 20 uA | less g1 lag, so less coarse overshoot at ss_cold |
| coarse timer capacitor 0.6 to 0.8 pF | a coarse phase of about 190 ns at ff 1.08 V 105 C |

### Results

The table gives the residual in mV for each case with 330 trim clocks, from `signoff sim
signoff/awasar.toml trim --corner tt,ss_cold,ff_hot` on the schematic. The ±60 mV cases are run
for the forward bias.

| Corner, vdd, temp | 0 | +1 | -1 | +5 | -5 | +40 | -40 | +60 | -60 | forward bias (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, 0 C | -0.00 | 0.07 | -0.07 | 0.20 | -0.20 | 0.19 | -0.20 | 0.25 | -0.17 | 0.192 |
| tt, 1.08 V, 105 C | -0.01 | 0.11 | -0.12 | 0.40 | -0.41 | 0.09 | 0.08 | 0.46 | -0.46 | 0.131 |
| tt, 1.32 V, 0 C | 0.00 | 0.07 | -0.07 | 0.19 | -0.19 | 0.22 | -0.23 | 0.21 | -0.22 | 0.042 |
| tt, 1.32 V, 105 C | 0.01 | 0.10 | -0.11 | 0.33 | -0.35 | 0.40 | -0.46 | 0.29 | -0.30 | 0.002 |
| ss_cold, 1.08 V, 0 C | -0.00 | 0.06 | -0.06 | 0.16 | -0.16 | 0.20 | -0.22 | 0.52 | -0.44 | 0.233 |
| ss_cold, 1.08 V, 105 C | 0.01 | 0.13 | -0.13 | 0.40 | -0.41 | -0.02 | 0.07 | 0.32 | 0.18 | 0.177 |
| ss_cold, 1.32 V, 0 C | 0.00 | 0.06 | -0.06 | 0.18 | -0.18 | 0.19 | -0.19 | 0.20 | -0.20 | 0.093 |
| ss_cold, 1.32 V, 105 C | 0.00 | 0.08 | -0.08 | 0.26 | -0.27 | 0.35 | -0.41 | 0.28 | -0.33 | 0.046 |
| ff_hot, 1.08 V, 0 C | 0.01 | 0.08 | -0.08 | 0.24 | -0.25 | 0.26 | -0.28 | 0.26 | -0.26 | 0.156 |
| ff_hot, 1.08 V, 105 C | -0.01 | 0.11 | -0.12 | 0.45 | -0.47 | 0.75 | -0.77 | 2.33 | -1.26 | 0.082 |
| ff_hot, 1.32 V, 0 C | 0.01 | 0.08 | -0.08 | 0.21 | -0.22 | 0.26 | -0.28 | 0.23 | -0.26 | 0.009 |
| ff_hot, 1.32 V, 105 C | 0.01 | 0.13 | -0.13 | 0.41 | -0.43 | 0.56 | -0.64 | 0.52 | -0.65 | 0.000 |
The ±40 mV trims end within 0.77 mV at every point (ff 1.08 V 105 C is the worst), and with no
offset the residual is within 0.01 mV everywhere. The forward bias is at most 0.233 V. In the
wrong-polarity case the reference stage now takes most of the 5 mV, and 0.75 to 2.10 mV is
left.

The loop bench gives these margins with the unselected well on its reference stage, from
`signoff sim signoff/awasar.toml loop --corner X` on the schematic. The 1 mV case now has a
crossover at every point, because the selected well sits near the reference well instead of
against vdd.

| Corner, vdd, temp | 1 mV: crossover, margin (deg) | 40 mV: crossover, margin (deg) | DC gain at 40 mV (dB) |
|---|---|---|---|
| tt, 1.08 V, 0 C | 331 kHz, 74.4 | 460 kHz, 61.9 | 66.8 |
| tt, 1.08 V, 105 C | 254 kHz, 81.5 | 371 kHz, 68.4 | 65.5 |
| tt, 1.32 V, 0 C | 378 kHz, 72.6 | 523 kHz, 59.4 | 69.3 |
| tt, 1.32 V, 105 C | 316 kHz, 79.6 | 457 kHz, 65.8 | 66.6 |
| ss_cold, 1.08 V, 0 C | 217 kHz, 76.7 | not found | not found |
| ss_cold, 1.08 V, 105 C | 182 kHz, 82.2 | 265 kHz, 71.1 | 64.9 |
| ss_cold, 1.32 V, 0 C | 299 kHz, 71.6 | not found | not found |
| ss_cold, 1.32 V, 105 C | 237 kHz, 79.7 | 340 kHz, 67.8 | 67.9 |
| ff_hot, 1.08 V, 0 C | 480 kHz, 74.2 | 659 kHz, 59.6 | 65.6 |
| ff_hot, 1.08 V, 105 C | 326 kHz, 83.4 | 479 kHz, 68.1 | 63.5 |
| ff_hot, 1.32 V, 0 C | 534 kHz, 73.3 | 739 kHz, 57.6 | 66.4 |
| ff_hot, 1.32 V, 105 C | 402 kHz, 81.3 | 591 kHz, 65.2 | 64.6 |

At ss_cold 0 C the operating point for ±40 mV (and +1 mV at 1.32 V) is not found, by gmin
stepping, source stepping or the transient operating point, so loop_stability is not measured
there. A DC sweep of the offset from 1 to 40 mV reaches the point (selected well 0.7695 V at
1.08 V), and with every node set from that solution the same deck gives 303 kHz and 66.5
degrees at +40 mV (hand run of the loop bench at ss_cold, 1.08 V, 0 C). This is still open.
We tried larger gmin, rshunt of 1e10 and 1e11, more iterations and many nodeset variants, and
the result changes with small edits that do not touch the DC solution, so the operating point is
only just found at the other points too. The bench now starts the unselected well 40 mV below vdd
and the floating sources of the disabled output transistors at 0.1 V.

The hold bench at ff_hot 105 C (`signoff sim signoff/awasar.toml hold --corner ff_hot --at
temp=105`) gives 0.63 mV at ready, a drift of 0.54 mV in 10 us (the stretch row allows 1 mV) and
a largest change of 0.32 mV over the 400 converting clocks, which extrapolates to a window of
only 620 clocks. The reference well now floats in the hold and droops by 2.4 mV over the
converting part and 3.9 mV in 10 us (hand run of the same deck with the second well saved),
while the selected well moves by -0.31 mV. We think that 46 mV below vdd the off loads no longer
balance the well's junction leakage, but we have not checked it. The controller's window of 1400 clocks is therefore no longer backed by
the hold bench, and no fix has been tried.

### Trim clocks

With the reference stage the trim ends well inside 330 clocks. The table gives the residual in
mV with 250 trim clocks, from hand runs of the trim bench's decks at every point with only
trim_clocks changed, on the schematic.

| Corner, vdd, temp | 0 | +1 | -1 | +5 | -5 | +40 | -40 | +60 | -60 | forward bias (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, 0 C | -0.01 | 0.05 | -0.05 | 0.13 | -0.13 | 0.07 | -0.08 | 0.32 | -0.30 | 0.191 |
| tt, 1.08 V, 105 C | -0.02 | 0.12 | -0.12 | 0.44 | -0.45 | -0.53 | 0.83 | 0.61 | -0.35 | 0.130 |
| tt, 1.32 V, 0 C | 0.01 | 0.07 | -0.07 | 0.19 | -0.19 | 0.18 | -0.17 | 0.04 | -0.03 | 0.043 |
| tt, 1.32 V, 105 C | 0.03 | 0.12 | -0.13 | 0.33 | -0.35 | 0.42 | -0.48 | -0.11 | 0.28 | 0.005 |
| ss_cold, 1.08 V, 0 C | -0.00 | 0.04 | -0.04 | 0.09 | -0.09 | 0.20 | -0.24 | 0.38 | -0.46 | 0.234 |
| ss_cold, 1.08 V, 105 C | 0.01 | 0.15 | -0.15 | 0.45 | -0.46 | -0.42 | 0.53 | 0.22 | 0.73 | 0.177 |
| ss_cold, 1.32 V, 0 C | 0.00 | 0.05 | -0.05 | 0.12 | -0.12 | 0.01 | -0.01 | 0.10 | -0.13 | 0.094 |
| ss_cold, 1.32 V, 105 C | 0.01 | 0.06 | -0.06 | 0.18 | -0.19 | 0.47 | -0.55 | 0.25 | -0.24 | 0.045 |
| ff_hot, 1.08 V, 0 C | -0.00 | 0.06 | -0.06 | 0.20 | -0.21 | 0.18 | -0.19 | 0.20 | -0.21 | 0.158 |
| ff_hot, 1.08 V, 105 C | -0.05 | 0.08 | -0.08 | 0.43 | -0.45 | 0.72 | -0.70 | 4.49 | -3.01 | 0.071 |
| ff_hot, 1.32 V, 0 C | 0.01 | 0.07 | -0.08 | 0.20 | -0.21 | 0.27 | -0.29 | 0.22 | -0.23 | 0.011 |
| ff_hot, 1.32 V, 105 C | 0.01 | 0.13 | -0.13 | 0.41 | -0.43 | 0.30 | -0.27 | 0.37 | -0.43 | 0.000 |

Every trim row still holds at 250 clocks, with the ±40 mV trims within 0.83 mV (tt 1.08 V 105 C) and
no offset within 0.05 mV. That gives a wake of about 1.34 us. The coarse phase at ss 1.08 V 0 C
ends about 850 ns into the trim, so we do not expect much below 250 clocks to work without a
coarse timer that tracks the corners better. The hold bench and the ramp were not rerun at 250.

### Bench cost

The trim bench took 24.7 CPU-minutes for its 12 points (about 2.1 a point) and the hold bench
5.9 at ff_hot. The loop bench took 12.7 CPU-minutes, most of it in the failed operating points
at ss_cold 0 C. None of them was made cheaper in this attempt.

## Reference well droop in the hold

### Cause

We put an ammeter on every terminal at holdp and holdn, on the body of every device whose
drain sits there and on both pair wells, and ran the hold deck at ff 1.32 V 105 C with 250 trim
clocks and the window cut to 600 clocks (hand run, schematic). Averaged over the 400 converting
clocks, one device stood out. The reference copy of the fine transistor (XDFN) drew 5.4 nA from
the reference well, where its twin on the selected well (XDFP) drew 0.4 nA and the selected fine
transistor (XN2P) 2.9 nA.

The droop comes from the end of the trim, not from leakage. When trim_drive falls, each falling
enable couples the floating source of its stage down by 0.06 to 0.2 V, and the stage then refills
that node from its well. On the selected well this is XN2P, whose gate g1 is pulled to vss by
XG1C, so the refill is over within about 150 ns. The reference copies have their gates on da,
which nothing drives in the hold. da only decays through the mirror diode, from 0.39 V at the
hold to 0.27 V 14 ns later and 0.07 V after 150 ns, so XDFN still carried 120 nA just after the
hold and 13 nA 150 ns later. The reference well lost 1.8 mV in the first 170 ns against 1.1 mV
on the selected well.

Junction leakage is smaller and close to balanced. Once settled, the two fine stacks carry 0.37
and 0.38 nA, and the pair's body currents are 0.35 nA (XMP, well at 1.005 V) and 0.57 nA (XMN,
well at 1.271 V). The reference well still droops by about 0.2 mV/us after the first 0.5 us,
because 50 mV below vdd the off loads and XHN pull it up much less than the selected well.

### Fix

XDAC (0.3/0.13 um, gate eab) clears da when the amplifier stops, one clock after the hold, so the
reference copies turn off together with the fine transistor. It is the only change to the cell.
da is already near vss between wakes, so the trim starts as before. In the same hand run with
XDAC, XDFN drew 3.4 nA against 2.8 nA for XN2P, and the reference well lost 1.3 mV in the first
170 ns against 1.1 mV.

The hold bench itself had a fault. Its search pattern repeated every 40.1 ns against a 40 ns
conversion, so over the 400 converting clocks the input steps slid by one clock and late in the
window they landed on the strobes. The offset read then rose by up to 0.23 mV and came back
(same hand run). The pattern now repeats every 40 ns exactly.

### Results

Hold bench at ff 1.32 V 105 C with 250 trim clocks (`signoff sim signoff/awasar.toml hold
--corner ff_hot --at temp=105`, schematic). The first column is the cell and bench before the two
changes above.

| Figure | Before | With XDAC |
|---|---|---|
| offset at ready (mV) | 0.351 | 0.339 |
| change over the 400 converting clocks (mV) | 0.234 | 0.143 |
| change over 10 us (mV) | 0.544 | 0.457 |
| selected well over 10 us (mV) | -0.276 | -0.126 |
| window within 0.5 mV (clocks) | 615 | 1393 |

The window is still 7 clocks short of 1400. It is a straight-line extrapolation from the first
400 clocks, where the reference well droops fastest. Over the whole 10 us (2500 clocks,
converting only in the first 400) the offset moves by 0.457 mV.

The drift slows after the first few hundred clocks, so the straight line is pessimistic. A hand
run of the same deck converting for 1400 clocks (window_clocks 1450, a read every 100 clocks)
gives an offset that rises steadily from 0.339 mV at clock 11 to 0.630 mV at clock 1401, a change
of 0.291 mV, so the 1400-clock window holds within 0.5 mV while converting.

### Trim at 250 clocks with XDAC

The trim and hold decks now run 250 trim clocks, as the controller will. The table gives the
residual in mV from `signoff sim signoff/awasar.toml trim --corner X` for tt, ss_cold and ff_hot on
the schematic. The last column is the +5 mV case with detect fed the opposite sign.

| Corner, vdd, temp | 0 | +1 | -1 | +5 | -5 | +40 | -40 | +60 | -60 | forward bias (V) | +5, wrong sign |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, 0 C | -0.01 | 0.05 | -0.05 | 0.13 | -0.13 | 0.07 | -0.08 | 0.32 | -0.30 | 0.191 | 0.61 |
| tt, 1.08 V, 105 C | -0.01 | 0.13 | -0.13 | 0.45 | -0.45 | -0.53 | 0.82 | 0.62 | -0.35 | 0.130 | 1.00 |
| tt, 1.32 V, 0 C | 0.01 | 0.07 | -0.07 | 0.19 | -0.19 | 0.17 | -0.17 | 0.03 | -0.03 | 0.043 | 0.59 |
| tt, 1.32 V, 105 C | 0.03 | 0.12 | -0.12 | 0.34 | -0.34 | 0.42 | -0.47 | -0.11 | 0.27 | 0.005 | 0.80 |
| ss_cold, 1.08 V, 0 C | -0.00 | 0.04 | -0.04 | 0.09 | -0.09 | 0.21 | -0.24 | 0.38 | -0.46 | 0.234 | 2.12 |
| ss_cold, 1.08 V, 105 C | 0.02 | 0.15 | -0.15 | 0.45 | -0.46 | -0.42 | 0.52 | 0.23 | 0.73 | 0.177 | 1.31 |
| ss_cold, 1.32 V, 0 C | 0.00 | 0.05 | -0.05 | 0.12 | -0.12 | 0.01 | -0.01 | 0.10 | -0.13 | 0.094 | 1.57 |
| ss_cold, 1.32 V, 105 C | 0.01 | 0.06 | -0.06 | 0.19 | -0.19 | 0.48 | -0.54 | 0.25 | -0.24 | 0.045 | 0.86 |
| ff_hot, 1.08 V, 0 C | -0.01 | 0.06 | -0.06 | 0.20 | -0.20 | 0.18 | -0.19 | 0.20 | -0.20 | 0.158 | 0.70 |
| ff_hot, 1.08 V, 105 C | -0.05 | 0.08 | -0.08 | 0.44 | -0.44 | 0.73 | -0.69 | 4.56 | -2.94 | 0.071 | 1.21 |
| ff_hot, 1.32 V, 0 C | 0.00 | 0.07 | -0.07 | 0.20 | -0.20 | 0.27 | -0.28 | 0.22 | -0.22 | 0.011 | 0.65 |
| ff_hot, 1.32 V, 105 C | -0.00 | 0.12 | -0.12 | 0.41 | -0.41 | 0.30 | -0.25 | 0.37 | -0.40 | 0.000 | 1.04 |

The ±40 mV trims end within 0.82 mV (tt 1.08 V 105 C). With no offset the residual is within
0.03 mV except at ff 1.08 V 105 C, where it is -0.052 mV. The same deck without XDAC gives
-0.051 mV there (hand run of that point), so this point was already at the limit and XDAC adds
about 2 uV.

## Pinned operating point of the loop bench

The loop bench no longer asks ngspice for the closed loop's operating point from scratch. A pin
(a source from vdd, 1 ohm and 1e12 H) holds the selected hold node, and the control block sweeps
the pin's drop below vdd from 0 to 0.6 V in 0.5 mV steps. Every point of that sweep is an
open-loop solution that continues from the one before, and the drop at which the pin carries no
current is the closed loop's own operating point. Each ac analysis then follows a reset and a
second sweep from vdd that ends on that drop. At 100 Hz the inductor is 6e14 ohm, above
rshunt, so the pin does not load the loop. At ss_cold, 1.08 V, 0 C and +40 mV the pinned bench
gives 303.0 kHz and 66.46 degrees against 303 kHz and 66.5 degrees with every node set from the
swept solution, and the pin carries less than 0.05 nA at every measured case.

What we found on the way:

- ngspice starts each operating point from the solution the analysis before it left behind,
  with its junctions initialised again. An op right after a dc sweep ending on the same point
  usually converges, but after an ac analysis the small-signal solution is left there, and the
  second ac of the Tian pair failed. Hence the reset and the second sweep before each ac.
- A nodeset on the pinned well fights the pin and made the first point fail.
- The approach sweep once ended 0.17 mV short of the drop, because the step is rounded when it
  is passed on as a string, and the op from there failed at tt, 1.08 V, 0 C. The sweep now
  stops half a step past the drop.
- The first point at -40 mV, ss_cold, 1.08 V, 0 C failed with the default solver and passed
  with KLU, so the bench uses KLU.

This is still open. The table gives crossover and margin from `signoff sim signoff/awasar.toml
loop --corner tt,ss_cold,ff_hot -j 2` on the schematic (5.6 CPU-minutes for the 12 points).
Three points still lose a case to a failed operating point: the first point of a sweep after a
reset, or an ac operating point, falls through to the transient operating point, which fails.

| Corner, vdd, temp | +1 mV | +40 mV | -1 mV | -40 mV |
|---|---|---|---|---|
| tt, 1.08 V, 0 C | 331 kHz, 74.4 | 460 kHz, 61.9 | failed | not run |
| tt, 1.08 V, 105 C | 254 kHz, 81.5 | 368 kHz, 68.9 | 254 kHz, 81.5 | 371 kHz, 68.4 |
| tt, 1.32 V, 0 C | 378 kHz, 72.6 | 523 kHz, 59.4 | 378 kHz, 72.6 | 515 kHz, 59.8 |
| tt, 1.32 V, 105 C | 316 kHz, 79.6 | 457 kHz, 65.8 | 315 kHz, 79.6 | 447 kHz, 66.2 |
| ss_cold, 1.08 V, 0 C | 217 kHz, 76.7 | 303 kHz, 66.5 | failed | not run |
| ss_cold, 1.08 V, 105 C | 182 kHz, 82.3 | 263 kHz, 71.6 | 182 kHz, 82.2 | 265 kHz, 71.1 |
| ss_cold, 1.32 V, 0 C | failed | not run | not run | not run |
| ss_cold, 1.32 V, 105 C | 237 kHz, 79.7 | 340 kHz, 67.8 | 237 kHz, 79.7 | 335 kHz, 68.2 |
| ff_hot, 1.08 V, 0 C | 480 kHz, 74.2 | 662 kHz, 59.6 | 480 kHz, 74.2 | 659 kHz, 59.6 |
| ff_hot, 1.08 V, 105 C | 326 kHz, 83.5 | 470 kHz, 69.1 | 326 kHz, 83.4 | 479 kHz, 68.1 |
| ff_hot, 1.32 V, 0 C | 534 kHz, 73.3 | 739 kHz, 57.6 | 534 kHz, 73.3 | 727 kHz, 58.1 |
| ff_hot, 1.32 V, 105 C | 402 kHz, 81.3 | 591 kHz, 65.2 | 402 kHz, 81.3 | 575 kHz, 65.7 |

The worst margin that was measured is 57.6 degrees (ff_hot, 1.32 V, 0 C, +40 mV). We also tried
a retry from the other end of the pin sweep, but it was not working in time and is not in the
bench. The next step is to make the first point of each sweep independent of ngspice's start,
for example with every node of the swept solution given as a nodeset.

## Coarse overshoot on the extracted core

### Cause

On the extracted core the ±40 mV trims missed 1 mV at four points, all at 105 C, with 2.13 mV
at ss 1.08 V 105 C. We saved the wells, g1, da and the averager outputs in a two-case copy of
the trim deck at that point and found that most of the residual is there before the hold. At
-40 mV the residual was 2.05 mV at the hold instant and 2.13 mV at the read, and at +40 mV it
was -1.54 and -1.79 mV. So the hold step is 0.08 to 0.25 mV, and the rest is a well that is
still moving.

The well moves because the coarse phase overshoots. The error crosses zero about 515 ns into
the trim while g1 still sits near 0.69 V, and the first stage needs about 80 ns to bring g1
down to where the coarse transistor stops. By the end of the coarse phase the preamplifier
outputs were -8.8 mV apart against -3.5 mV on the schematic. In the fine phase g1 sits below
da, the fine transistor is off, and only the fine load pulls the well back, at about 1 mV of
well per 100 ns (0.14 mV at the input). That is too slow to undo 2.7 mV in 400 ns. The drawn
wiring on g1 and da makes the lag longer, but it is not the only term. Doubling the first
stage's tail current and its mirror together left the residual where it was (2.39 mV).

The +40 mV case, where holdp is the trimmed well, has the larger hold step. When the
amplifier stops, g1 falls to vss and couples into holdp through 13.5 fF of wiring, against
1.3 fF into holdn. The same step most likely gives the -0.1 to -0.5 mV that the extracted core
leaves with no offset at most points (the schematic leaves at most 0.05 mV), but we have not
checked it, and we did not change the wiring.

At ff 1.08 V 105 C the baseline misses the other way (+0.91 and -1.06 mV, under-trimmed). The
coarse timer ends there after about 150 ns, while the well is still slewing 5 mV short of the
target, and the fine stage pulls the rest in too slowly because g1 has little headroom above
da at 1.08 V.

### Attempts

Hand runs of the two-case copy of the trim deck on the extracted netlist, with each change made
in the netlist. The figures are the residuals at the read in mV.

| Change | ss 1.08 V 105 C, -40 / +40 | ff 1.08 V 105 C, +40 / -40 |
|---|---|---|
| none | 2.13 / -1.79 | 0.91 / -1.06 |
| first-stage tail 40 uA | 1.24 / -1.23 | |
| tail 60 uA | 0.87 / -0.98 | |
| tail 80 uA (the tail device is in triode at 1.08 V) | 0.71 / -0.87 | |
| tail 40 uA, mirror twice as wide (da 0.31 V against 0.37 V) | 2.39 / -2.13 | |
| tail 60 uA, mirror three times as wide | 2.60 / -2.15 | |
| 60 kohm from g1 to da in the coarse phase | -18.8 / 31.6 | |
| 1.25 uA sink on g1 in the coarse phase, tail 40 uA | -6.64 / 6.80 | |
| 2.5 uA sink on g1 in the coarse phase, tail 40 uA | -13.2 / 19.1 | |
| mirror at three quarters of its width | 1.43 / -1.09 | 2.34 / -1.88 |
| mirror at half its width | 0.02 / 0.09 | 6.33 / -5.27 (trim bench) |
| mirror at half width, coarse loads 12 units | -0.38 / 0.74 | 7.25 / -6.12 |

The tail current helped only through da, which rises with it. da sets the unit current of
every output stage through the load replica, so a higher da pulls a coarse overshoot back
faster. The half-width mirror raises da by about 100 mV at ss 105 C and nearly removes the
residual there, but at ff 1.08 V 105 C it takes g1's headroom, and the coarse shortfall is no
longer pulled in. The resistor and the sink on g1 stop the coarse move far too early. At the
worst loop point (ff 1.32 V 0 C) the half-width mirror gave 59.6, 49.95, 65.5 and 55.0 degrees
for +1, +40, -1 and -40 mV against 48.07 degrees at worst before (hand run of the loop deck on
the extracted netlist), probably because da carries less gate area. The other loop points were not run
with the mirror alone.

### Half-width mirror with a latched coarse end

The best trim we found combined two changes, and it is not in the cell, because it fails the
loop's row.

| Change | Reason |
|---|---|
| XNA1, XNB1 8/4 to 4/4 um, XNA2, XNB2 16/1 to 8/1 um | da about 100 mV higher, so the fine load pulls back a coarse overshoot within the fine phase |
| XFL4 a NOR2, XFL5 (NOR2) and XGL (inverter on g1) added | the coarse phase lasts at least as long as the timer, and then until g1 falls below the inverter's threshold (0.55 to 0.69 V), after which fine latches until the next trim |

With the latch, the coarse move at ff 1.08 V 105 C runs to its end. The comparator went from 252
to 260 devices (241 to 249 MOS, 6 cmim and 5 rhigh). We also tried a NAND2 with tied inputs
as the threshold gate (0.59 to 0.76 V), which needed XFL3 to be a NAND2 as well so that the
floorplan found a column for pd. It gave 1.27 mV at ss 1.08 V 105 C and 0.72 mV at ff 1.08 V
105 C (`signoff sim signoff/awasar.toml trim --corner ss_cold,ff_hot --at vdd=1.08 --at
temp=105`, extracted), so the inverter stayed. A discrete skewed inverter and the NAND2 alone
both stopped the layout script with no free column for pd.

The table gives the residual in mV from `signoff sim signoff/awasar.toml trim --corner
tt,ss_cold,ff_hot --samples 0 -j 2` on the extracted core with both changes. The last column
is the +5 mV case with detect fed the opposite sign, which the row leaves out.

| Corner, vdd, temp | 0 | +1 | -1 | +5 | -5 | +40 | -40 | +60 | -60 | forward bias (V) | +5, wrong sign |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.08 V, 0 C | -0.37 | -0.51 | 0.12 | -0.76 | 0.30 | 0.28 | -0.41 | 0.84 | -1.07 | 0.204 | 0.31 |
| tt, 1.08 V, 105 C | -0.31 | -0.14 | -0.08 | 0.33 | -0.53 | -0.45 | 0.36 | -0.87 | 1.07 | 0.158 | 0.58 |
| tt, 1.32 V, 0 C | -0.23 | -0.06 | -0.22 | 0.33 | -0.58 | -1.13 | 0.57 | -0.60 | 0.33 | 0.059 | 0.24 |
| tt, 1.32 V, 105 C | 0.01 | 0.07 | -0.26 | 0.25 | -0.52 | -0.15 | -0.17 | -0.44 | 0.21 | 0.021 | 0.61 |
| ss_cold, 1.08 V, 0 C | -0.48 | -0.60 | 0.15 | -0.67 | 0.19 | 0.12 | -0.07 | 1.43 | -1.68 | 0.244 | 0.30 |
| ss_cold, 1.08 V, 105 C | -0.06 | 0.18 | -0.40 | 0.66 | -0.93 | -1.03 | 0.97 | -1.51 | 1.84 | 0.204 | 0.42 |
| ss_cold, 1.32 V, 0 C | -0.11 | 0.16 | -0.40 | 0.42 | -0.78 | -1.21 | 0.44 | -1.68 | 1.24 | 0.116 | 0.30 |
| ss_cold, 1.32 V, 105 C | 0.15 | 0.18 | -0.43 | 0.10 | -0.38 | 0.45 | -0.79 | -1.38 | 1.27 | 0.069 | 0.49 |
| ff_hot, 1.08 V, 0 C | -0.28 | -0.22 | -0.02 | -0.05 | -0.20 | 0.03 | -0.23 | 0.65 | -0.70 | 0.174 | 0.53 |
| ff_hot, 1.08 V, 105 C | -0.11 | -0.01 | -0.19 | 0.35 | -0.55 | 0.42 | -0.56 | 0.28 | -0.28 | 0.120 | 0.84 |
| ff_hot, 1.32 V, 0 C | 0.04 | 0.18 | -0.21 | 0.30 | -0.41 | -0.17 | -0.07 | -0.33 | 0.08 | 0.025 | 0.58 |
| ff_hot, 1.32 V, 105 C | -0.03 | 0.10 | -0.25 | 0.47 | -0.62 | 0.59 | -0.81 | 0.44 | -0.64 | 0.000 | 0.81 |

The worst point went from 2.13 to 1.21 mV, and of the four points that missed before only ss
1.08 V 105 C still misses (1.03 mV). Two points that passed now miss, ss 1.32 V 0 C (1.21 mV)
and tt 1.32 V 0 C (1.13 mV), both over-trimmed at +40 mV. At 1.32 V g1 swings higher during
the coarse phase, so the latch keeps the coarse stage on after the zero crossing and the
overshoot grows. The forward bias stays at most 0.244 V.

The loop's row then fails. `signoff run signoff/comparator.toml` (DRC and LVS clean) gave 36.7
and 43.7 degrees at ss 1.32 V 0 C with ±40 mV, where the unchanged cell gives 51.3 and 58.0, and 6 of its 12 points lost one or more cases to
a failed operating point (tt 1.08 V 105 C and ff 1.32 V 105 C gave no value at all). With the
mirror at three quarters of its width and the same latch, `signoff sim signoff/comparator.toml
loop --corner ss_cold,tt --at vdd=1.32 --at temp=0` gave 44.3 degrees at tt and no operating
point at ss_cold. The latch is bistable at DC whenever g1 sits above the inverter's threshold,
which is a likely reason for the lost operating points, but we did not separate its share from
the mirror's. Both changes were taken out again, and the cell is as it was before this section.

### State

The row is still missed at ss 1.08 V 105 C (2.13 mV), tt 1.32 V 105 C (1.46 mV), ff 1.32 V
105 C (1.06 mV) and ff 1.08 V 105 C (1.05 mV). These are the figures of the extracted core before
this work, and of them only ss 1.08 V 105 C was run again here (`signoff sim
signoff/awasar.toml trim --corner ss_cold --at vdd=1.08 --at temp=105`, 2.13 mV). The next step is a coarse drive without the first stage's lag, for example a small
low-gain stage that drives the coarse transistors directly, so that the coarse move stops at
the zero crossing instead of 80 ns after it. A timer that tracks the coarse transistor's
strength rather than the bias current would remove the shortfall at ff 1.08 V 105 C without a
latch, which the loop bench's operating point cannot tolerate.

Since then the coarse phase has its own damping (XCL, a switch from g1 to da that coarse turns
on) and a longer timer (XFLC 1.2 pF), which `coarse_loop.md` describes. The coarse move now
stops near its target without ringing, and trim_residual holds at all 12 points (0.647 mV at
worst, ss 1.32 V 0 C, extracted).
