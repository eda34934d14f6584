# Body-trim loop

The trim pulls down the n-well of the weaker input device until the averaged preamplifier
outputs balance, and the well is then held on its 4 pF capacitor. For the first 190 to 740 ns
the averagers are bypassed and a coarse output stage (a few uA) moves the well most of the way.
The fine phase that follows has the averagers in the loop and the fine stage alone, with tens
of nA at rest, and it is the phase that the loop bench measures. The unselected well follows a
reference copy of the output stages with their gates at da, so with no offset both wells sag
alike and the loop settles at g1 = da. Figures are from the schematic unless a row says
extracted.

## Problems met on the way

| Failing case | Cause | Fix |
|---|---|---|
| about 7 mV of over-trim with no offset (first cut) | g1 rose to the rail while the mirror charged, and the well then sat against vdd where the load is in triode | g1 held at vss until the output stages start (RC timer XDL1, XDLC), averagers that follow the preamplifier from release, self-cascoded mirror (first-stage gain 21 to 46), and finally the reference stage on the other well (residual within 0.03 mV at 0 mV everywhere) |
| 25 mV of overshoot at the input at tt, never pulled back | the weak-inversion output stage keeps pulling for one averager time constant after the averaged error crosses zero | coarse phase with the averagers bypassed (XBAP, XBAN and the coarse timer) |
| vbp took 300 ns to settle after each trim start at ss_cold | the amplifier's current sources had their gates switched between vbp and vdd | gates stay on vbp, one PMOS (XSB1) cuts their supply |
| loads off for the whole trim at ss_cold | vbp2 came from one replica at tens of nA and needed 20 us to fall | eight replica copies and a unit sink (XKB1, XKB2) while the stages wait |
| selected well 3 mV below vdd at the trim start | hold PMOS of 0.5/1 um still charging | hold PMOS 1/0.5 um |
| first loop cut: 10 degrees of margin at 40 mV | a pole on g1 near 3 MHz from the fine transistors' gate area | hold capacitors 2 to 4 pF, fine transistors 0.15/8 to 0.15/24 um (47.2 degrees at worst, ff 1.32 V 0 C) |
| ±60 mV trims left 8 to 15 mV at 105 C (second cut) | the coarse stage ended past the target at ff 105 C and short at ff 1.08 V 105 C | reference stage on the other well, fine loads 3 to 1.5 units, coarse loads 8 to 24 units, tail 10 to 20 uA, coarse timer 0.6 to 0.8 pF (±40 mV within 0.82 mV at every point with 250 trim clocks) |
| hold window of only 615 clocks at ff 1.32 V 105 C | the reference copies kept their gates on a floating da after the hold, and drew 5.4 nA from the reference well | XDAC clears da when the amplifier stops (window 1393 clocks, extrapolated; a hand run converting for 1400 clocks moved the offset by 0.291 mV) |
| a false 0.9 mV of hold drift | the first read came 4 ns after ready, while vbp recovers from the amplifier's supply switch | the trim and hold decks read 40 ns after ready |

The hold bench's search pattern also repeated every 40.1 ns against a 40 ns conversion, so its
steps slid onto the strobes late in the window. It now repeats every 40 ns.

## Coarse overshoot on the extracted core

On the extracted core four of the twelve points leave more than 1 mV after a ±40 mV trim, 2.13
mV at worst at ss 1.08 V 105 C (`signoff sim signoff/awasar.toml trim --corner ss_cold --at
vdd=1.08 --at temp=105`). The error crosses zero about 515 ns into the trim while g1 still sits
near 0.69 V, and the first stage needs about 80 ns to bring g1 down to where the coarse
transistor stops. The preamplifier outputs end the coarse phase 8.8 mV apart (3.5 mV on the
schematic), and the fine load pulls back only about 0.14 mV at the input per 100 ns. At ff
1.08 V 105 C the coarse timer ends after about 150 ns with the well still 5 mV short, and the
fine stage pulls the rest in too slowly. The hold step itself is 0.08 to 0.25 mV. g1 couples
into holdp through 13.5 fF of wiring against 1.3 fF into holdn, which most likely gives the
-0.1 to -0.5 mV that the extracted core leaves with no offset (not checked).

Attempts, from hand runs of a two-case copy of the trim deck on the extracted netlist (residual
at the read in mV):

| Attempt | ss 1.08 V 105 C, -40 / +40 | ff 1.08 V 105 C, +40 / -40 | Outcome |
|---|---|---|---|
| none | 2.13 / -1.79 | 0.91 / -1.06 | |
| first-stage tail 40, 60 and 80 uA | 1.24 / -1.23, 0.87 / -0.98, 0.71 / -0.87 | | helps only through da; 80 uA puts the tail in triode at 1.08 V |
| tail 40 or 60 uA with a mirror two or three times as wide | 2.39 / -2.13, 2.60 / -2.15 | | worse |
| 60 kohm from g1 to da, or a 1.25 or 2.5 uA sink on g1, in the coarse phase | -18.8 / 31.6 down to -13.2 / 19.1 | | stops the coarse move far too early |
| mirror at three quarters and at half width | 1.43 / -1.09, 0.02 / 0.09 | 2.34 / -1.88, 6.33 / -5.27 | half width takes g1's headroom at ff 1.08 V |
| half-width mirror with a latch that holds the coarse phase until g1 falls (XFL5, XGL), whole trim bench | 0.97 / -1.03 | 0.42 / -0.56 | best trim (1.21 mV at worst over the twelve points, at ss 1.32 V 0 C), not kept: loop margin 36.7 degrees at ss 1.32 V 0 C and six loop points lost operating points (`signoff run signoff/comparator.toml`) |

The coarse phase now has its own damping (XCL, a switch from g1 to da that coarse turns on) and
a longer timer (XFLC 1.2 pF), which `coarse_loop.md` describes. The coarse move stops near its
target without ringing, and trim_residual holds at all 12 points (0.647 mV at worst at ss 1.32 V
0 C, `signoff sim signoff/awasar.toml trim --corner ss_cold`, extracted).

## Loop bench operating point

The loop bench pins the selected hold node with a source through 1 ohm and 1e12 H, and sweeps
the pin's drop below vdd from 0 to 0.6 V in 0.5 mV steps. The drop at which the pin carries no
current is the closed loop's operating point, and each ac follows a reset and a second sweep
that ends there. At ss 1.08 V 0 C and +40 mV this gives 303.0 kHz and 66.46 degrees against
303 kHz and 66.5 degrees with every node set from the swept solution.

| Attempt | Outcome |
|---|---|
| gmin and source stepping, rshunt 1e10 to 1e12, more iterations, nodesets | the point at ss 0 C and ±40 mV was not found, and the result changed with edits that do not touch the DC solution |
| pinned sweep, reset and second sweep before each ac, KLU | three points still lost a case to the first point of a sweep (schematic) |
| 95 nodesets moved to the swept solution before each ac | 46 of 48 cases on the extracted core; ff 1.32 V 0 C -1 mV does not land on the sweep's solution (doc/failures/layout.md) |
