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
