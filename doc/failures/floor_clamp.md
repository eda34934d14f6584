# Floor clamp of the wells

The floor keeps the selected well from pulling its input device's source-to-well junction into
forward bias beyond 0.4 V. It is a reference about a third of the way from the pair's common
source down to vss, and the pull-downs of each well stop there.

## The clamp was never reached

The trim bench ran trims of at most 60 mV, which the loop reaches before the well gets near
the floor, so forward_bias only showed how far a 60 mV trim pulls the well (0.24 V at ss_cold)
and would not have moved without the clamp. The bench now adds 150 and 300 mV of both signs
and 300 mV with the wrong polarity, kept out of trim_residual and trim_direction, and prints
the smallest well less the floor (`well_floor_min_v`, row floor_reached).

With those cases the first clamp failed at ss_cold (`signoff sim signoff/awasar.toml trim
--corner ss_cold --at vdd=1.08 --at temp=0`, extracted): 0.465 V of forward bias at +300 mV,
with the well 0.123 V below the floor. At ff_hot the well stopped 0.18 V above the floor only
because the coarse phase ended first, and the floor there sat 0.55 V below the common source,
so a longer coarse move would have failed too.

There were two causes.

| Cause | Seen at |
|---|---|
| The floor was a unit sink's current through one rhigh, so its depth followed the bias current | 0.335 V below the replica common source at ss 1.08 V 0 C, 0.55 V at ff 1.32 V 105 C (schematic) |
| The clamp was an NMOS follower from vdd whose replica ran at 1 uA, while it had to carry the whole coarse pull-down of about 6 uA | the well sagged 0.12 V below the floor at ss 1.08 V 0 C (schematic and extracted) |

## Fix

The floor is now a divider of two rhigh resistors from the replica common source (25 and 50
um long), so its depth is a third of the common source at every corner. Every pull-down of a
well (fine, coarse and both reference copies) passes a series PMOS (XFP, XFN) whose gate sits
one replica source-to-gate drop below the floor (XFR, fed 1 uA by XFS). As the well reaches the
floor, the series device chokes the pull-down itself, so the clamp carries no current and
cannot sag. The well then rests where the series device passes the load's pull-up.

| Attempt | Forward bias at +300 mV, ss 1.08 V 0 C / ff 1.32 V 105 C (schematic) | Result |
|---|---|---|
| first cell, sink under one resistor, NMOS follower clamp | 0.448 / 0.402 V | fails at both |
| divider, NMOS follower clamp four times wider | 0.331 / 0.196 V | at ff_hot the wider clamp sources about 0.2 uA 0.15 V above the floor, more than the fine stage's tens of nA, so the well cannot be held below about 0.82 V and the trim range is lost |
| divider (25 and 46 um), series PMOS clamp | 0.319 / 0.296 V | kept, with the divider lengthened to 50 um for 15 mV more margin |

The series device chokes the coarse pull-down from about 0.12 V above the floor, so the 60 mV
cases at 105 C end further from their target than before (1.88 against 0.28 mV at ss 1.08 V 105
C on the schematic). The ±40 mV cases moved by at most 0.04 mV on the schematic.

## Figures of the present cell

`signoff sim signoff/awasar.toml trim --corner CORNER -j 1`, extracted, with the coarse-phase
load XCL and the 1.2 pF timer of `coarse_loop.md` in the cell. The forward bias is the largest
over all 15 cases, and the well less the floor is the smallest.

| Corner, vdd, temp | Forward bias (V) | Well less floor (V) |
|---|---|---|
| tt, 1.08 V, 0 C | 0.308 | 0.005 |
| tt, 1.08 V, 105 C | 0.286 | 0.007 |
| tt, 1.32 V, 0 C | 0.330 | 0.014 |
| tt, 1.32 V, 105 C | 0.334 | -0.013 |
| ss_cold, 1.08 V, 0 C | 0.304 | 0.024 |
| ss_cold, 1.08 V, 105 C | 0.292 | 0.018 |
| ss_cold, 1.32 V, 0 C | 0.332 | 0.028 |
| ss_cold, 1.32 V, 105 C | 0.335 | 0.005 |
| ff_hot, 1.08 V, 0 C | 0.331 | -0.032 |
| ff_hot, 1.08 V, 105 C | 0.268 | 0.007 |
| ff_hot, 1.32 V, 0 C | 0.357 | -0.029 |
| ff_hot, 1.32 V, 105 C | 0.321 | -0.017 |

The largest forward bias comes just after trim_amp falls, when vbp steps and the
preamplifier's tail rises by about 30 mV while the well is held at the floor. A hand run of the
deck on the schematic, with the divider's lower part still 46 um long, put the peak of 0.370 V
at ff 1.32 V 0 C 3 ns after the amplifier stops.
