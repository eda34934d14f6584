# Latch design failures

The latch (`cells/comparator_latch.sp`) is a two-stage dynamic latch. While strobe is high, the isolation switches connect the preamplifier outputs to a PMOS pair, which integrates onto da and db from ground. da and db drive the gates of two wide PMOS (XM3, XM4) that hold qa and qb at vdd. The second stage regenerates on an NMOS cross-coupled pair with a clocked tail once those PMOS let go. No more than two devices stack from vdd in either stage. qa falls when inp is above inn. comp is pulled up or down by its own driver from either side of the decision and held by a weak keeper in reset. done is one NAND after the same buffers, so comp leads done by 14 to 32 ps. The latch deck (`benches/latch.sp`) runs the whole comparator with the bias cell and measures all of this.

## Floating latch gates lost the input

With the isolation switches open during the strobe, as in the first cut, the gates of the integrating pair follow its common source and drains. In a scratch run at tt they rose from 0.29 V to 0.77 V within the strobe, and a 0.36 mV difference at the gates turned into +0.01 mV before the second stage had decided. This is a likely reason why the first cut was slow and left decisions unresolved near balance. The switches now close while strobe is high, so the preamplifier holds the gates during integration, and open in reset, so the reset edges do not reach outp and outn.

## SR latch load shifted the trip point with the stored decision

With the NAND SR latch and the done gates hung directly on qa and qb, a 0.15 mV decision came out with the wrong sign at tt. The capacitance of a NAND or NOR input depends on the state of its other input, so qa and qb were loaded differently according to the decision held from the previous strobe. When both outputs fell together, this common-mode edge became a differential error of several mV. Identical inverters now buffer qa and qb, and everything after them is mirrored on a dummy. This is also a candidate for the systematic offset of the first cut, whose SR latch and done gate were loaded unequally.

## Second stage stuck near mid-rail at ss_cold

With NMOS inputs on da and db in series with the cross-coupled pair, qa and qb fell together to about 0.5 V at ss 1.08 V 0 C, where both cross-coupled devices are near threshold. Regeneration from there had a time constant of about 100 ps, and done came 1.2 to 1.4 ns after the strobe. The second stage now holds qa and qb at vdd through XM3 and XM4 until da and db rise, so it regenerates while the NMOS pair still has most of vdd on its gates. Gating the NMOS tail with da and db instead of the clock was also tried and took 1.2 to 1.4 ns.

## Slow logic after the decision

The NOR SR latch, an AOI done gate and minimum-size gates took 450 ps from the decision to done at ss_cold, and a changed decision cost one gate more than a repeated one. comp now has its own driver from either side, and done is one NAND after the same buffers, which takes about 200 ps at ss_cold.

## Latch offset with mismatch

The kit's mismatch model gives every device a length error of 2 nm sigma that does not shrink with area, besides the area-scaled threshold term. With XM3 and XM4 at 3 um, the latch's own offset at its input was 79 and 35 mV in two seeds at tt (hand run of the latch alone at tt with mismatch, outp and outn from sources through 5 kohm and 15 fF, 25 fF on comp and done, and a staircase from -80 to +80 mV in 2 mV steps, one 4 ns strobe a step), and at 8 um it was 13, 1 and 29 mV in three. Turning mismatch off in groups put it in the second stage. The cross-coupled pair regenerated on its own mismatch during the contention between the clocked tail and XM3 and XM4, before da and db had moved. At 16 um, XM3 and XM4 keep qa and qb near vdd until da and db arrive, and the offset in four seeds was -1, -9, +11 and +11 mV. A longer cross-coupled NMOS pair (4/0.2 um) took it to -5, -9, +7 and +9 mV, which is still above the plan's 6 mV sigma, although four seeds give no sigma. At 6/0.26 um the pair gave -5, -9, +5 and +7 mV but took the ss_cold delay to 0.81 ns. A longer first-stage pair (4/0.3 um), a longer PMOS cross-coupled pair and smaller isolation switches did not help.

## Figures

All figures are from the schematic, `signoff sim signoff/awasar.toml latch --corner X --samples 0`.

| Figure | tt | ss_cold | ff_hot | Target |
|---|---|---|---|---|
| latch_delay_ns (0.5 mV at the latch input, 2 ns strobe) | 0.569 | 0.781 | 0.497 | 0.8 |
| latch_delay_stretch_ns (1.25 ns strobe) | 0.560 | 0.775 | 0.488 | 0.5 |
| balance_delay_ns (3 uV at the comparator input) | 0.594 | 0.792 | 0.522 | within the strobe |
| trip_mv | 0.06 | 0.075 | 0.025 | within ±0.1 |
| preamp_offset_mv (preamplifier outputs at zero input, wells at vdd) | 0.098 | 0.105 | 0.078 | |
| preamp_gain | 3.26 | 3.25 | 3.01 | 2.7 to 3.5 |
| preamp_tau_ns | 0.103 | 0.114 | 0.103 | 0.2 |
| kick_plate_uv, peak on the top plates | 27 | 20 | 23 | |
| kick_out_left_mv, preamp outputs 0.1 ns before the next strobe | 0.007 | 0.009 | 0.004 | settled |
| latch_power_uw, strobing every 4 ns | 139 | 98 | 198 | 80 with the clocks, at 25 MS/s |
| comp_lead_ps, done after comp | 19.7 | 32.3 | 13.7 | above 0 |

The trip point is lower than the preamplifier's own imbalance at zero input, so the latch, its loads and kickback add -0.03 to -0.05 mV. The imbalance before the latch came with a change to `cells/comparator_trim.sp` made while these runs were in progress, together with a gain drop from 3.42 to 3.26 and a time constant rise from 0.05 to 0.10 ns at tt. The same change shows with the 3 um latch, so it is not the latch's load. The trim loop sees it and should null it.

The latch power at 25 MS/s is about 0.8 of the figure above, because the deck strobes every clock, so it is over its budget. Most of it is the contention between the clocked tail and XM3 and XM4 at the start of each strobe. Halving the tail took it from 150 to 130 uW at tt for 9 ps at ss_cold, and delaying the tail by two gates gave 132 uW and cost 30 ps. The longer cross-coupled pair added 9 uW.

The stretch was met at 0.59 ns at ss_cold with 3 um second-stage inputs, which gave the large offset above.

## Latch on the extracted core

With the comparator drawn, the latch bench on the extracted core (`signoff sim
signoff/awasar.toml latch --corner tt` and `ss_cold`) misses the rows that the schematic met.

| Figure | tt | ss_cold | Schematic, tt / ss_cold |
|---|---|---|---|
| latch_delay_ns at 0.5 mV | 0.846 | 1.207 | 0.569 / 0.781 |
| trip_mv | -0.155 | -0.155 | 0.060 / 0.075 |
| wrong_decisions | 5 | 5 | 0 / 0 |
| done_not_reset | 0 | 3 | 0 / 0 |
| preamp_tau_ns | 0.202 | 0.260 | 0.103 / 0.114 |

The drawn wiring is the cause. The regenerative nodes qa and qb carry 32 fF each, the
preamplifier outputs 21.8 fF and the integrating stage's gates sit at the end of long channel
tracks, against 1 to 3 fF of estimated wire load in the schematic. On the schematic, 5 fF
added on ga and gb alone already turns decisions at 0.1 to 0.25 mV wrong, because ga and gb
float in reset at about -0.3 V and must be recharged through the isolation switches when
the strobe starts.

We tried removing the isolation switches, so that the integrating stage's gates follow outp
and outn all the time. On the extracted core that made it worse (1.03 ns at tt and 3.0 ns at
ss_cold, still 5 wrong decisions), so the switches stay. The fix is a compact latch and
preamplifier placement in the layout, with the latch retimed against the extracted loads. It
is open, and the rows are listed in `signoff/pending`.

## Offset from the tail column

The first drawn core decided 1 for every input down to about -4 mV at the comparator input (hand run of the latch deck on the extracted netlist at tt, inputs of ±0.5 to ±5 mV), so the bench's trip search, which only covers ±0.16 mV, reported its edge. The cause was the integrating stage's tail. XMT sat in the top PMOS row and XM1 and XM2 two rows down, so tail took a Metal5 column, and the router put it 0.9 um from da's column. That gave 2.74 fF from tail to da against 0.78 fF to db, and tail swings by almost 1 V at every strobe. Setting the tail-to-da capacitor to the db value in the netlist moved the trip point from about -4.5 to about -1.5 mV. It was most of the -4.18 mV trimmed mean of the offset bench as well, since the trim loop only nulls the preamplifier's outputs. With the present latch, `signoff sim signoff/awasar.toml offset --corner tt --samples 6` gives a trimmed mean of +2.02 mV (sigma 1.15 mV, untrimmed sigma 4.08 mV), so an offset of the other sign is left that the latch bench, without mismatch, does not show.

XMT now sits between XM1 and XM2 in their own row, and the preamplifier's tail device moved to the middle of the resistor row to make room. tail has no column any more (10.5 fF, against 25.9 fF before).

## Trip point against aF of wiring

With the gross asymmetry gone, the trip point still moved between -0.2 and +0.4 mV from one placement to the next. In the extracted netlist, replacing every coupling of a mirrored net by the mean of it and its mirror put the trip point at +0.055 and +0.075 mV, as on the schematic (a copy of the bench's trip search widened to ±1.28 mV, at tt, giving both bisections). Doing so only for the couplings of da, db, ga and gb gave the same, and doing it for qa, qb, set, clear, comp and the dummy changed nothing. The integrating stage converts a load difference on da and db into an offset of about the overdrive of XM1 and XM2 times the relative difference, so 0.06 fF of 12 fF is already 0.3 mV at the comparator input.

Three things were changed in `layout/comparator.tcl`:

- In the latch and preamplifier channels, the track of a net without a mirror is drawn symmetric about the axis, so that it crosses both columns of a pair or neither. Extending the tracks of mirrored nets that cannot share a slot (qa and qb, outp and outn) as well only added wire, 0.012 ns of delay and 0.008 ns of preamplifier time constant at tt.
- da and db choose their columns before every other net, so that their columns land next to their pins (3 and 9 um of track in their two channels, against 10 and 4 um before).
- The clock inverters (XI1, XI2) sit at the ends of the top rows. Near the middle, their stubs coupled 0.46 and 0.53 fF of clock_b and 0.12 and 0.05 fF of strobe into da and db. Averaging only these couplings moved the trip point by +0.33 mV.

The n-wells of the input pair still couple 0.13 to 0.19 fF into da and db, unequally. This is left as it is, because the rows meet their limits with it.

## Decisions remembered through ga and gb

At ss_cold, a decision right after an opposite one came out wrong (+0.154 mV after -0.154 mV at the comparator input, hand run of the deck's decision sequence on the extracted netlist). ga and gb float while the isolation switches are open, settle at about -0.3 V in reset, and keep a differential left by the last decision, which they share with outp and outn at the next strobe. XR3 and XR4 now ground ga and gb while clock_b is high. With them, that decision came out right. We did not use one device between ga and gb, because clock_b falls after the switches close, so it would short outp to outn at the start of every strobe.

XR3 and XR4 upset the loop bench's operating point at ss 1.08 V 0 C. In its fourth case (-40 mV, the other polarity) the op before the ac analysis fails and ngspice's transient fallback leaves a loop gain of -25 dB, so `signoff run signoff/comparator.toml` fails that point. In reset, the latch's tail now sits between an off XMT and two PMOS whose gates are grounded, and is only weakly defined. The same point passes without XR3 and XR4, or with them at the ends of their row (where the trip point moved to +0.155 mV and four decisions went wrong at tt). In a hand copy of the failing deck, adding `v(xdut.xlat_tail)=0.3` (or 0) to its nodesets made all four cases pass (63.7 degrees in the fourth).

## Second stage near mid-rail on the drawn core

With 26 to 32 fF of wiring on qa and qb, the failure of the first cut came back at ss_cold. Once da and db have turned XM3 and XM4 off, qa and qb fall together to about 0.52 V and regenerate from there for up to 0.8 ns. XM7 and XM8 are now 2 um wide. The worst delay of the deck's decision sequence in a hand run at ss_cold was 2.34 ns at 0.5 um (with one strobe left unresolved), 1.71 ns at 2 um, 1.60 ns at 4 um and 1.56 ns at 8 um, so we stopped at 2 um.

Halving XMT kept da and db apart for longer while qa and qb resolved, but it took the bench's delay to 1.04 ns at tt and 1.84 ns at ss_cold, so it was reverted. A wider XI1 (6/3 um) drives the 62 fF that clock_b now carries.

## Logic after the decision

set and clear each ran across the whole top row, because XCN (gate clear) sat on the left beside XCP and the dummy's XDN (gate set) on the right. XCN and XDN have swapped places, so set, set_b and their loads are on the left and clear, clear_b and theirs on the right. set dropped from 30 to 17 fF, and the delay at tt from 0.852 to 0.815 ns. comp now crosses the row instead (34 fF of wiring). XI3 and XI4 use the driver's default 3/1.5 um, and XI5 and XI6 have 3 um NMOS, which took the delay at tt from 0.803 to 0.777 ns. comp still leads done by 11 ps at ff_hot.

## Figures on the extracted core

All figures are from `signoff sim signoff/awasar.toml latch --corner X` on the extracted comparator, without mismatch.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| latch_delay_ns | 0.777 | 1.248 | 0.635 | 0.8 |
| latch_delay_stretch_ns | 0.781 | 1.240 | 0.636 | 0.5 (stretch) |
| balance_delay_ns | 0.871 | 1.500 | 0.635 | within the strobe |
| trip_mv | 0 | 0.045 | -0.05 | within ±0.1 |
| hysteresis_mv | 0.01 | 0 | 0.01 | |
| wrong_decisions | 0 | 0 | 0 | 0 |
| undefined_decisions | 0 | 0 | 0 | 0 |
| done_not_reset | 0 | 0 | 0 | 0 |
| preamp_gain | 3.25 | 3.25 | 3.01 | 2.7 to 3.5 |
| preamp_tau_ns | 0.217 | 0.281 | 0.161 | 0.2 |
| comp_lead_ps | 16.1 | 26.5 | 11.2 | above 0 |
| latch_power_uw | 208 | 156 | 293 | |

The extracted wiring on the latch's nets is now qa and qb 26.1 fF, da and db 12.5 fF, ga and gb 10.0 fF (including XR3 and XR4), outp and outn 24.0 fF, set and clear 16.9 fF and clock_b 62 fF. The ports carry more than before: strobe 46.5 fF (20.0), comp 34.3 fF (16.7) and done 21.1 fF (15.5).

## Open rows

latch_speed misses at ss_cold. Three attempts are recorded above (wider XM7 and XM8, the swapped comp drivers with wider XI5 and XI6, and a halved XMT, which was worse), and the best figure is 1.248 ns against 0.8 ns. In a hand run of the deck's decision sequence at ss_cold, about 0.2 ns go from strobe to the integrating stage's tail, 0.3 ns until qa and qb part, 0.5 ns to regenerate from about 0.6 V and 0.25 ns through the buffers to done. The schematic of the same circuit takes 0.750 ns at ss_cold (0.524 ns at tt and 0.451 ns at ff_hot, `--schematic`), so the remaining gap is the drawn wiring, most of it on qa and qb and on clock_b.

preamp_settling misses at tt (0.217 ns) and ss_cold (0.281 ns), and is met at ff_hot (0.161 ns). It was 0.202 and 0.260 ns before the preamplifier's tail device moved into the resistor row, which pushed the output columns out from the axis (outp 24.0 fF, of which 4.95 fF to the preamplifier's own tail). Meeting 0.2 ns at ss_cold needs about a third off the product of load resistance and output capacitance. Letting outp and outn choose their columns right after da and db left them where they were. Neither a shorter rhigh with more tail current (which moves the output level that the trim loop works at) nor a tighter placement of the preamplifier rows has been tried.

## A grounded tail in reset

With XR3 and XR4, the loop bench's operating point failed at ss 1.08 V 0 C, and with a nodeset
of 0.3 V on the tail it failed at ss 1.32 V 0 C instead (no crossover in the +40 mV case,
`signoff sim signoff/comparator.toml loop --corner ss_cold`, extracted). Nodesets of 0, 0.6 and
1.0 V on the tail did not pass both points either. We then grounded the tail in reset with two
0.3 um NMOS on clock_b, one each side of XMT so that the row stays symmetric. The latch became
faster at ss_cold (1.11 ns), but the trip point moved to -0.6 to -0.8 mV with five wrong
decisions at every corner, and the loop bench still found no operating point at ss 1.32 V 0 C
(`signoff sim signoff/awasar.toml latch --corner tt,ss_cold,ff_hot --samples 0` and the loop
bench of `signoff/comparator.toml`, extracted). It was not kept.
