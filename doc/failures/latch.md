# Latch

The latch (`cells/comparator_latch.sp`) has two stages. While strobe is high, the isolation
switches connect the preamplifier outputs to a PMOS pair that integrates onto da and db from
ground, and da and db drive two wide PMOS (XM3, XM4) that hold qa and qb at vdd until the NMOS
cross-coupled pair with its clocked tail takes over. comp has its own driver from either side of
the decision, and done is one NAND after the same buffers. The latch bench
(`benches/latch.sp`) runs the whole comparator with the bias cell.

## Schematic

| Failing case | Cause | Fix |
|---|---|---|
| 0.36 mV at the gates became 0.01 mV before the decision | with the isolation switches open in the strobe, the integrating pair's gates followed its drains | switches closed while strobe is high, open in reset |
| a 0.15 mV decision with the wrong sign at tt | the SR latch and done gates loaded qa and qb by the stored decision | identical inverters buffer qa and qb, with a mirrored dummy after them |
| done 1.2 to 1.4 ns after the strobe at ss 1.08 V 0 C | qa and qb fell together to 0.5 V before regenerating | XM3 and XM4 hold qa and qb at vdd until da and db rise (gating the tail by da and db gave the same 1.2 to 1.4 ns) |
| 450 ps from decision to done at ss_cold | NOR latch, AOI done gate, minimum gates | own comp drivers and one NAND for done (about 200 ps) |
| latch offset of 79 and 35 mV in two seeds (hand runs of the latch alone at tt with mismatch) | the cross-coupled pair regenerated on its own mismatch during contention with XM3 and XM4 | XM3 and XM4 16 um, cross-coupled NMOS 4/0.2 um (-5, -9, +7 and +9 mV in four seeds; 6/0.26 um gave -5, -9, +5, +7 mV but 0.81 ns at ss_cold) |

On the schematic the latch takes 0.569, 0.781 and 0.497 ns for 0.5 mV at tt, ss_cold and ff_hot,
with a trip point within 0.075 mV and a preamplifier time constant of 0.103 to 0.114 ns
(`signoff sim signoff/awasar.toml latch --corner X --samples 0 --schematic`).

## Extracted core

| Failing case | Cause | Fix or state |
|---|---|---|
| five wrong decisions and a trip point near -4 mV | the tail's column ran 0.9 um from da's (2.74 against 0.78 fF to db) | XMT between XM1 and XM2, no tail column |
| trip point between -0.2 and +0.4 mV from one placement to the next | aF differences between mirrored couplings on da, db, ga and gb (0.06 fF of 12 fF is 0.3 mV) | unmirrored tracks symmetric about the axis, da and db columns chosen first, clock inverters at the row ends |
| +0.154 mV after -0.154 mV decided wrong at ss_cold | ga and gb float in reset and keep the last decision | XR3 and XR4 ground ga and gb while clock_b is high |
| latch_speed 1.248 ns at ss_cold | qa and qb (26 fF) fall together to 0.52 V before regenerating, and clock_b carries 62 fF | open, see the attempts below |
| preamp_settling 0.217 ns at tt and 0.281 ns at ss_cold | outp and outn carry 24.0 fF since the preamplifier's tail device moved into the resistor row | open; a shorter rhigh with more tail current and a tighter preamplifier placement are not tried |

| Attempt on latch_speed (hand runs of the deck's decision sequence at ss_cold, extracted) | Result |
|---|---|
| XM7 and XM8 0.5, 2, 4 and 8 um | 2.34, 1.71, 1.60 and 1.56 ns worst; 2 um kept, bench 1.248 ns |
| comp drivers swapped across the row, wider XI5 and XI6 | tt 0.852 to 0.777 ns |
| XMT halved | 1.04 ns at tt and 1.84 ns at ss_cold, reverted |
| isolation switches removed | 1.03 ns at tt, 3.0 ns at ss_cold, five wrong decisions |
| the tail grounded in reset by two 0.3 um NMOS | 1.11 ns at ss_cold but a trip point of -0.6 to -0.8 mV, five wrong decisions and no loop operating point at ss 1.32 V 0 C |

With the present core, `signoff sim signoff/awasar.toml latch --corner X` (extracted, no
mismatch) gives 0.777, 1.248 and 0.635 ns at tt, ss_cold and ff_hot, a trip point within
0.05 mV, no wrong, undefined or unreset decisions, a preamplifier time constant of 0.217, 0.281
and 0.161 ns, comp 16.1, 26.5 and 11.2 ps ahead of done, and 208, 156 and 293 uW while strobing
every 4 ns. About 0.2 ns at ss_cold go from the strobe to the tail, 0.3 ns until qa and qb part,
0.5 ns to regenerate from about 0.6 V and 0.25 ns through the buffers. The schematic of the same
circuit takes 0.750 ns at ss_cold, so the gap is the drawn wiring.

Most of the latch power is the contention between the clocked tail and XM3 and XM4 at the start
of each strobe. Halving the tail took it from 150 to 130 uW at tt on the schematic for 9 ps at
ss_cold, and delaying the tail by two gates gave 132 uW for 30 ps.

## Trip point moved by the floor clamp's re-route

Adding the floor clamp's series devices and XCL to the trim cell made the channel router re-route
the whole core (52,133 um²). The latch bench then gave a trip point of +0.19, +0.175 and +0.20 mV at
tt, ss_cold and ff_hot, 4 wrong decisions at each corner, and 0.837 and 1.548 ns for 0.5 mV at tt and
ss_cold (`signoff sim signoff/awasar.toml latch --corner X` and the clean-clone CI of 942277e,
extracted). The extracted netlist couples da to the done gate's inner node by 120 aF against 25 aF
for db, and db to clear_b by 86 aF against 12.5 aF for da to set_b, which is about 0.2 mV at the
comparator input. No placement change has been tried. The rows are open until the core is drawn by
hand.
