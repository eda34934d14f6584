# Layout rule script

`tools/layout_rules.py` measures two of the SG13G2 layout rules on the top cell of a GDS, in our
own code on the klayout module, beside the kit's DRC deck. The kit's deck only tells us whether a
rule broke. The script also gives the margin, so we can see how close the comparator core runs to
the latch-up limit and to the wide-metal spacings. It reads the layout flat, with drawing datatypes only:

    python3 tools/layout_rules.py build/comparator.gds

`$PYTHON_EXE` works as well. Both need klayout and NumPy.

## LU.b

Every part of an N+ active area in the substrate must lie within 20 um of a substrate tie. We
follow the kit's own derivation of the layers:

| Term | Drawn as |
|---|---|
| N+ active | Activ with nSD, or Activ outside pSD and nSD block (7/21) |
| P+ active | the rest of Activ, inside pSD |
| substrate | everything outside NWell and PWell block (46/21) |
| substrate tie | P+ active in the substrate that holds a Cont under Metal1 |

P+ in an n-well and an uncontacted P+ area are not ties. N+ in an n-well (a well tap) is not measured.

For each merged N+ area, the script finds the point farthest from the nearest tie edge, using the
true Euclidean distance. That point is often inside the area, for example in the middle of an NMOS
that is ringed by a tie, so checking the corners alone is not enough. The search splits the area
into quarter boxes and drops every box that provably cannot beat the best point found so far. It
stops within 1 nm of the true distance. An area violates when that distance exceeds 20 um.

## Spacing beside wide lines

| Figure prefix | Layers | Line wider than | Parallel run over | Minimum space | Kit rule |
|---|---|---|---|---|---|
| `metal1` | Metal1 | 0.3 um | 1 um | 0.22 um | M1.e |
| `metal2` to `metal5` | Metal2 to Metal5, each alone | 0.39 um | 1 um | 0.24 um | Mn.e |
| `thick` | Metal1 to Metal5, each alone | 10 um | 10 um | 0.6 um | M1.f, Mn.f |
| `topmetal2` | TopMetal2 | 5 um | 50 um | 5 um | TM2.bR |

The wide part of a layer is what survives shrinking by half the width and growing back, so a line of
exactly the width is not wide. We then take every gap of the layer up to a reach (2 um, 20 um on
TopMetal2), measured square to the facing edges over their common run, and shielded by any metal in
between. A gap counts when one of its two edges lies on the outline of a wide part over more than
the run. A narrow stub off a wide line is therefore judged as a narrow line. A notch between two
arms of one polygon counts like a space. Violating gaps that touch are merged and counted once.

The outline test matches edges by the line they lie on, which is exact for Manhattan layouts. A
45 degree wide line can be missed if shrinking and growing moves its edge by a grid step.

## Output

Each figure is printed as `name = number`. Distances are in um with three decimals.

| Figure | Meaning |
|---|---|
| `lu_b_nplus_areas` | N+ areas in the substrate |
| `lu_b_substrate_ties` | contacted substrate ties |
| `lu_b_violations` | N+ areas with some part more than 20 um from every tie |
| `lu_b_max_distance_um` | largest distance from an N+ point to its nearest tie |
| `RULE_wide_spacing_violations` | merged gaps below the minimum space, for each rule above |
| `RULE_wide_min_spacing_um` | smallest gap beside a wide line within the reach |
| `wide_spacing_violations` | sum over the rules |

A layer with no shapes gets no figures, and a note on stderr says so (the core has no TopMetal2,
for example). When a rule has no wide line or no gap within the reach, its smallest spacing is not
printed and a note says why. With no N+ area, or with no tie, `lu_b_max_distance_um` is left out,
and with no tie every N+ area counts as a violation.

The script exits non-zero with a one-line message and prints no figure for a missing file, a file
that does not start with a GDS header (OASIS included), a GDS that klayout cannot read, a GDS
without exactly one top cell, or one where any of Activ, Cont, pSD, NWell or Metal1 has no shapes.

## Sign-off

The `rules` bench of `signoff/comparator.toml` runs the script with
`--netlist $SIGNOFF_NETLIST`. With that option the netlist must hold a subcircuit named as the GDS
top cell, which ties the figures to the cell being signed off. Its two rows hold
`rules.lu_b_violations` and `rules.wide_spacing_violations` at zero.

## Tests

`tests/test_layout_rules.py` draws its layouts with `tests/cases/layout_rules_cases.py` into a
temporary folder and runs the script on each. Every limit is tried just inside and just outside
(for example N+ at 19.9 and 20.5 um, Metal2 at 0.24 and 0.23 um, TopMetal2 at 5.0 and 4.9 um). The
worst case is tried in both drawing orders. The refused inputs above each have a test.
