# Comparator layout

The comparator core is drawn by `layout/comparator.tcl` from the kit's Magic generators. The
script reads the device list from the schematic, places the devices in pairs of rows around
shared Metal3 channels, and joins channels through Metal5 columns. `make layout` writes
`build/comparator.gds`, and `signoff run signoff/comparator.toml` judges it. Wire loads below are
read from the extracted netlist.

## Drawing faults

| Failing case | Cause | Fix |
|---|---|---|
| pSD.i and pSD.j, 107 and 105 errors | the generator's ring put pSD 0.22 um past the gate ends | every MOS drawn with `set_y_to_guard 0.6` |
| M1.b, M2.b and V1.b on fingers under 1 um, then M1.d and M2.d | the gate pad sits 0.16 um from the stripe pads | `gate_to_polycont 0.4`, narrow stripes and gate pads grown, neighbouring gate pads bridged |
| Rhi.b, and V1.a on the resistor contacts | Magic draws rhigh without nSD and EXTBlock, and an extra via1 overlapped the generator's | resistors drawn without a ring, `layout/rhigh_layers.py` adds nSD and EXTBlock, the extra via1 removed |
| LVS counted two extra devices, then the loop lost its operating point at ss 1.32 V 0 C | input-pair dummies shared diffusion with the real fingers, and Magic lumped the tail diffusion onto one dummy | separate single-finger dummies inside each half's ring, tied to the ring |

## Wiring

| Failing case | Cause | Attempts and state |
|---|---|---|
| 24.9 degrees of loop margin at ff 1.32 V 0 C, outp 244 fF | every track ran to trunks 225 um away | columns next to their pins: outp 31 fF, 50.0 degrees (`signoff run signoff/comparator.toml`) |
| loop about 10 degrees below the schematic (47.8 against 57.6 at ff 1.32 V 0 C) | 185 fF of wiring on da and 76 fF on g1 | a vss shield in the output stages' channel cut da to holdp from 13 to 1.3 fF (+0.5 degree); shielding the amplifier's channel lost the operating point at ss 1.32 V 0 C, so it was left out; open |
| latch decided 1 for every input up to 4 mV | ga and gb coupled unequally to clear and set (1.19 against 0.01 fF) | rows centred on one axis with mirrored halves, mirrored tracks in pairs, vss tracks in the latch and preamplifier channels |
| 0.15 and 0.25 mV of one sign decided wrong, and a trip point near -4 mV | ga and gb float in reset and keep the last decision, and the latch tail's column sat next to da | XR3 and XR4 ground ga and gb in reset, XMT between XM1 and XM2 (`doc/failures/latch.md`, `doc/failures/offset_mean.md`); the trip search widened to ±2.56 mV |
| latch_speed 1.248 ns at ss_cold, preamp_settling 0.281 ns | the channel wiring: qa and qb 26.1 fF, da and db 12.5 fF, ga and gb 10.0 fF, outp and outn 24.0 fF, clock_b 62 fF | open; the core is to be redrawn by hand as one compact block |

## Operating points of the loop bench

ngspice computes a new operating point for every ac. It starts from the nodesets and device
defaults, not from the sweep before it, and at the pinned point the loop has other solutions
close by. A transient fallback is never a usable answer, because the 1e12 H pinning inductor is
open in ngspice's pseudo-transient and the well lands off the pin while the pin current still
reads zero. The bench therefore moves its nodesets to the swept solution before each ac
(alterparam and reset), settles the approach with ten more steps that end on the pin, and stops
with an error when the hold, g1 and da of an ac differ from the swept solution by more than
1 mV in total. A node that the loop depends on and that is added to the trim, latch or bias
must be added to the list and to `tests/cases/loop_stub.sp`, because ngspice rejects a
`.nodeset` on a node that it cannot find.

| Attempt | Run (extracted core) | Result |
|---|---|---|
| itl1, gminsteps and srcsteps in the options | signoff, tt | the tt 1.32 V 0 C case failed earlier |
| a supply sweep from zero ahead of the first pinned sweep | hand run, tt 1.32 V 0 C | the supply sweep needed source stepping, three transient fallbacks remained |
| 19 nodesets, then 38 with itl1=1000 | signoff and hand run, ss 1.32 V 0 C -40 mV | 0.93 V off the pin |
| every node from wrnodev as nodesets | hand run, same case | on the swept solution, but ngspice cannot add nodesets to a loaded circuit, so not usable in the bench |
| 50 nodesets | signoff, ss_cold | ss 1.08 V 0 C -40 mV 0.59 V off |
| 95 nodesets | signoff, all corners | tt 1.08 V 0 C -40 mV 17.6 mV off, ff 1.32 V 0 C -1 mV 73 mV off |
| 95 nodesets with the ten settling steps (the bench as it stands) | `signoff sim signoff/comparator.toml loop --corner tt,ss_cold,ff_hot -j 2` | 46 of 48 cases, 48.1 degrees at worst; ff 1.32 V 0 C -1 mV falls back in its ac (24 mV off in g1) and stops the run |
| `.option noopiter`, or 99 nodesets with the pin nodes | hand runs, ff 1.32 V 0 C -1 mV | on the swept solution, 70.6 degrees; but 99 nodesets put tt 1.32 V 0 C -1 mV 0.45 V off |

This is open. Every change to the list has moved a single failing case between points, so the
passing cases may converge by luck as well, though the check catches a miss.
