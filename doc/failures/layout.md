# Comparator layout failures

The comparator core is drawn by `layout/comparator.tcl` from the kit's Magic generators. The
script reads the device list straight from the schematic, places the devices in pairs of rows
around shared Metal3 channels, and joins channels through Metal5 columns. `make layout` writes
`build/comparator.gds`, and `signoff run signoff/comparator.toml` judges it. These notes give
each problem we met on the way, with its cause and the fix or the state it was left in.

## Guard rings too close to the gates

With the generator's default ring, pSD ended 0.22 um past the ends of every PMOS gate, and the
NMOS rings' pSD came within 0.22 um of the NMOS gates (pSD.i and pSD.j want 0.3 um, 107 and
105 errors). Every MOS cell is now drawn with `set_y_to_guard 0.6`, which moves the top and
bottom of the ring out by 0.38 um.

## Narrow fingers

On fingers under 1 um the generator's gate pad sits 0.16 um from the stripe pads on Metal1,
and its via1 and Metal2 are as crowded (M1.b, M2.b, V1.b, several hundred errors on the
0.3 um logic NMOS alone). These cells are drawn with `gate_to_polycont 0.4`. The pads that
are left were still under the minimum area (M1.d, M2.d), so the script grows each narrow
stripe's Metal1 downwards and each gate pad's Metal2 upwards.

Neighbouring gate pads of a multi-finger device are only 0.08 um apart on Metal1. They are
bridged, since they are one net.

## Resistors

Magic draws rhigh without nSD and EXTBlock, and the kit's deck wants pSD and nSD identical
over the body (Rhi.b). With the generator's guard ring, pSD also covers the ring, so no nSD
could match it. The resistors are drawn without a ring, and `layout/rhigh_layers.py` copies
each resistor cell's pSD onto nSD and EXTBlock. Their bodies sit on the substrate, which the
NMOS rings tie to vss. An extra via1 that the script first put on the resistor contacts
overlapped the generator's own via1 and made a via 0.23 um long (V1.a).

## Input pair dummies

The first dummies were the outer fingers of a four-finger device, sharing diffusion with the
real fingers. With every stripe wired alternately, each dummy ran from tail to the drain,
and LVS counted two extra devices. Wired as gate, source and drain on tail, they matched,
but the loop bench then failed its operating point at ss 1.32 V 0 C with 40 mV of trim,
because Magic lumps the whole tail diffusion onto one dummy in the other well. The dummies
are now separate single-finger devices inside each half's ring, with gate, source and drain
tied to the ring on Metal1, so LVS drops them and they carry only their own well's
diffusion.

## Wire load of the first floorplan

The first cut ran every channel track to a spine of Metal4 trunks at the right edge, about
225 um away. It passed DRC and LVS, but the extracted loop had only 24.9 degrees of phase
margin (ff 1.32 V 0 C), and outp carried 244 fF of wiring against 3 fF in the schematic.
Columns now sit next to their pins, and only the capacitor nets and vss keep fixed columns
beside the capacitors. With that, outp came down to 31 fF and the loop met its row with
50.0 degrees at the same point (`signoff run signoff/comparator.toml`, extracted).

The loop still loses about 10 degrees to the wiring. The core gave 47.8 degrees at ff 1.32 V
0 C on the extracted netlist, against 57.6 degrees on the schematic at the same point (`signoff sim signoff/comparator.toml loop --corner ff_hot --schematic`). Most
of it is on da (185 fF of wiring besides the gates of its ten 24 um devices) and g1 (76 fF).
A vss shield in the output stages' channel took da's coupling to holdp from 13 fF to 1.3 fF
and gained 0.5 degree. Shielding the error amplifier's channel as well made the
operating point at ss 1.32 V 0 C fail, so it was left out.

## Latch offset from the wiring

On the extracted core the latch bench (`signoff sim` of awasar's latch bench at tt with the
comparator's layout key, in a copy of the configuration) first decided 1 for every input up
to 4 mV. The floating isolation nodes ga and gb were coupled to clear and set unequally
(1.19 fF against 0.01 fF), so each decision left its sign on the next one. Three changes
brought the latch to within about 0.3 mV: every row is centred on one axis with its right
half mirrored, tracks and columns of mirrored nets are assigned as pairs, and the latch and
preamplifier channels have a vss track between every two signal tracks. The mirrored pairs
now agree within 0.2 fF (qa 32.2 and qb 32.1 fF, outp and outn 21.8 fF each).

This is still open, and most of what is left is the circuit's, not the layout's. In a hand
run of the latch bench's deck at tt on the extracted netlist, every decision at 0.3 mV or more
is right, but 0.15 and 0.25 mV of one sign still decide wrong (the bench gives latch_decisions
5 and a trip point beyond -0.155 mV). The same deck on the schematic, with nothing added but
5 fF from ga to vss and 5 fF from gb to vss, gets +0.25 and +0.1 mV wrong as well. ga and gb
float while the isolation switches are open, swing to about -0.3 V in reset, and share that
charge with outp and outn at the next strobe, so any real wire on them turns into memory of
the last decision. The extracted core has 5.0 fF on each. Symmetric loads of the extracted
size on the other latch nets (da, db, qa, qb, set, clear, clocks) leave every decision right.
The latch needs ga and gb set to a known level in reset, or its isolation rearranged, before
its decision rows can hold on the drawn core.

Both have since been done. The bench's trip search covered only ±0.16 mV, so its -0.155 mV was
a clipped figure, and the real trip point was about -4 mV at the input. It came from the latch
tail's column, 0.9 um from da's and far from db's (`doc/failures/offset_mean.md`). XMT now sits
between XM1 and XM2 and the tail needs no column, tracks of unmirrored nets in the latch and
preamplifier channels run symmetric about the axis, and XR3 and XR4 ground ga and gb in reset
(`doc/failures/latch.md`). The trip search now covers ±2.56 mV. The wire loads have moved with
the new placement: qa and qb 26.1 fF, da and db 12.5 fF, ga and gb 10.0 fF, outp and outn
24.0 fF and clock_b 62 fF.

## Operating points of the loop bench

The loop bench's operating point is fragile at 1.32 V and 0 C. With the loop bench that pins
the selected hold node through an inductor, the extracted core gives a margin in all 48 cases
(48.1 degrees at the least, at ff 1.32 V 0 C), but at tt 1.32 V 0 C and ss 1.32 V 0 C three
of the operating points are found only by ngspice's transient fallback. The schematic needs
no fallback at tt 1.32 V 0 C and fails outright at ss 1.32 V 0 C. Adding itl1, gminsteps and
srcsteps to the options made the tt case fail earlier, so they were not kept. A DC sweep of the
supply from zero ahead of the first pinned sweep was tried as well (hand run of the tt 1.32 V 0 C
deck on the extracted core). The supply sweep itself needed source stepping, and the pinned sweep
after it still fell back to the transient operating point three times, so the supply sweep's last
solution does not carry the first pinned point either. This is open.

The layout takes its devices from the schematic at every build, so a new trim netlist needs
no change to the script unless a new device should sit somewhere other than the rows that
take the devices no row names.

## Operating point of the loop bench's ac analyses

ngspice computes a new operating point for every ac analysis. It starts from the nodesets and
the device defaults, not from the sweep that ran before it, and at the pinned point, where the
error amplifier has about 65 dB of open-loop gain, the loop has other solutions close by. Once
the latch grounded its isolation nodes in reset, ss 1.32 V 0 C lost one 40 mV case this way
(error amplifier at -24.7 dB, loop gain -21.8 dB, no crossover). A transient fallback is never
a usable answer here. The 1e12 H pinning inductor is open in ngspice's pseudo-transient, so the
fallback returns a well that is off the pin (0.93 V off in that case) while the pin current
still reads zero.

We now move the nodesets to the swept solution before each ac. After the approach sweep the
control block reads 95 nodes at the pin voltage, sets their nodeset parameters with alterparam
and resets, and at the start of the next case it puts the starting values back. The list
covers the error amplifier, the output and reference stages, the bias generator, both wells,
and the trim and latch logic. With `.option keepopinfo` every ac keeps its operating point as a
plot of its own, and the deck stops with an error when the hold, g1 and da differ from the swept
solution by more than 1 mV in total. Each ac follows a reset directly, so the approach sweeps
that used to precede the two acs of a case are gone.

The two misses of the 95-node bench were in the sweep, not in the ac. When the first point of
a sweep needs the transient fallback, the pinning inductor keeps a voltage across it for the
rest of that sweep. At tt 1.08 V 0 C the approach sweep's last point sat 1.9 mV below the pin
with 7 nA in it, while the ac, correctly pinned, sat on the pin. The approach is therefore
followed by ten steps of the same size that end on the pin voltage and start from the approach's
own solution as nodesets, and the acs and the check use their last point. In a hand run of
that case the settled point carries 0.02 nA and the ac lands 54 uV from it (margin 58.6 degrees).

| Nodesets at the swept solution | Run (extracted core) | Result |
|---|---|---|
| the old 19 | signoff, ss_cold 1.32 V 0 C | -40 mV case lands 0.93 V off after a transient fallback, the other three pass |
| the old 19, approach sweep repeated before each ac | hand run of that deck, -40 mV only | unchanged, 0.93 V off |
| 38 (adds amplifier internals), itl1=1000 | same hand run | unchanged |
| 38, pinning inductor of 1e-12 H (diagnostic) | same hand run | on the pin but on another solution (g1 at 1.09 V against 0.46 V, 0.7 uA in the pin) |
| all 148 nodes written by wrnodev, as fixed nodesets | same hand run | on the swept solution, no gmin stepping needed |
| 50 (adds bias generator, wells and tails) | signoff, ss_cold | 1.32 V 0 C passes, 1.08 V 0 C -40 mV lands 0.59 V off |
| 50, itl1=500 | hand run, ss 1.08 V 0 C, -40 mV | unchanged |
| 95 (adds trim and latch logic) | signoff, ss_cold | all 16 cases on the swept solution (68 uV at most), worst margin 51.2 degrees |
| 95 | signoff, tt and ff_hot | tt 1.08 V 0 C -40 mV 17.6 mV off, ff 1.32 V 0 C -1 mV 73 mV off |
| 95, ten settling steps after the approach (the bench as it stands) | signoff, all three corners | 47 cases pass, ff 1.32 V 0 C -1 mV falls back to the transient operating point in the ac and lands 24 mV off in g1 |
| 95 as it stands, `.option noopiter` | hand run, ff 1.32 V 0 C, -1 mV | on the swept solution (107 uV), margin 70.6 degrees |
| 99 (adds the four pin nodes) | hand run, ff 1.32 V 0 C, -1 mV | on the swept solution (41 uV), margin 70.6 degrees |
| 99 | signoff, tt (stopped before the other corners) | tt 1.32 V 0 C -1 mV lands 0.45 V off, also with noopiter |

The wrnodev route would cover every node, but ngspice cannot add nodesets to a loaded circuit,
and sourcing a second deck from the control block needs a netlist without its control block,
which signoff does not write. The list is therefore fixed. A node that the loop depends on and
that is added to the trim, latch or bias must be added to it, and to `tests/cases/loop_stub.sp`,
because ngspice rejects a `.nodeset` line with a parameter value on a node that it cannot find.

With the bench as it stands, `signoff sim signoff/comparator.toml loop --corner tt,ss_cold,ff_hot
-j 2` on the extracted core gives these results. Hand runs of the same decks with the log kept
in order (tt and ss_cold at 1.08 V and 1.32 V, 0 C) put every transient fallback in the first
point of a coarse or approach sweep, never in an ac. At ff 1.32 V 0 C one of the two is the
failing ac.

| Corner | Cases with a margin | Worst margin (degrees) | Largest operating point difference | Transient fallbacks in the log |
|---|---|---|---|---|
| tt | 16 of 16 | 50.1 (1.32 V 0 C) | 83 uV | 3 |
| ss_cold | 16 of 16 | 51.2 (1.32 V 0 C) | 114 uV | 3 |
| ff_hot | 14 of 16 | 48.1 (1.32 V 0 C) | 106 uV, and 24 mV in the failing case | 2 |

The two missing ff_hot cases are the -1 mV case, which stops the run, and the -40 mV case after
it, which is not reached. This is open. Every change to the nodesets so far has moved a single
failing case between points rather than removed it, so the remaining cases most likely converge
by luck as well, though the check now catches a miss. The next step
would be nodesets on every node, which needs a netlist of the node names that holds for both the
schematic and the extracted core.
