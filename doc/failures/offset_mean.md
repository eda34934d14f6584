# Systematic offset of the extracted comparator

On the extracted core the comparator's trip point sat about 4 mV below zero, before and after
the wake trim, at every corner. The schematic gave less than 0.4 mV. The trim loop cannot
remove such an offset, because it nulls the preamplifier outputs as its averagers see them,
and this one arose in the latch. The cause was the drawn wiring of the latch tail
(`xlat/tail`), which coupled into da far more than into db. Two fixes were drawn: a second,
mirrored column for the tail, measured below, and a placement that needs no tail column at
all (XMT between XM1 and XM2, `doc/failures/latch.md`). The layout keeps the second.

## Where it came from

The offset is there without mismatch. With `signoff sim signoff/awasar.toml offset --corner tt
--samples 0` the extracted core gave -3.97 mV before the trim and -3.89 mV after it, and pol
was 1. The trim moved almost nothing, so the preamplifier outputs were already balanced at
zero input and the offset came after them. With mismatch the mean over 30 samples at tt was
-4.45 mV untrimmed and -4.18 mV trimmed, which is the same term with the random part on top.
All five samples whose untrimmed trip point was positive (pol = 0) ended below zero after the
trim, between -0.6 and -5.0 mV.

The latch bench did not show it. Its bisection looks within ±0.16 mV only, and on the extracted
core both searches ended at the lower edge (comp was 1 after +0.155 and after -0.155 mV). The
trip_mv of -0.155 mV it printed is therefore clipped, and the five wrong decisions it counted
are the same offset.

To find the nets, we balanced the extracted coupling capacitances of one group of nets at a
time in a copy of the extracted netlist. Every coupling of a net was made equal to its mirror's
by adding the difference on the smaller side, and the untrimmed search of the offset deck was
run by hand at tt with no mismatch.

| Nets balanced | Trip point before the trim (mV) |
|---|---|
| none | -3.97 |
| inp, inn, outp, outn, the wells and the averager taps | -3.68 |
| every latch net (ga, gb, da, db, qa, qb, set, clear and their buffers, comp and its dummy) | -0.09 |
| only da to tail, with 1.96 fF added from db to the tail | -1.22 |

The integrating stage's tail rises towards vdd when clock_b falls at the start of every strobe,
and it kicks da and db through their wiring. The layout script had given the tail one Metal5
column, 0.9 um from da's column on da's side of the axis, and db's column had no such
neighbour. Extraction gave 2.74 fF from da to the tail and 0.78 fF from db. The kick brings da
up ahead of db, so qa falls first and comp goes to 1 as if inp were above inn. At the
preamplifier's gain of 3.25 the -3.97 mV at the input is about -13 mV at the latch. The rest of
the term came from the other da and db couplings (0.71 fF more from db to vss).

The device split was checked too. The extracted netlist has one instance a finger, and each
instance draws its own mismatch. Every device of the preamplifier and latch pairs extracts
into the same number of instances as its twin, with the same w, l and junction areas, and no
device of a pair is merged with another. The six input-pair dummies have all four terminals on
their own well, three on each. The two that carry the large well diffusion (33.5 um² and 100 um
of perimeter) are one on each well.

## A mirrored tail column

The first fix drew the tail with a second column at the mirrored place, with its tracks in
both channels reaching both columns. da and db then saw one tail column each at 0.9 um, and
extraction gave 2.74 fF from each to the tail. No other column or track moved, and the core's
outline stayed the same. `signoff run signoff/comparator.toml` passed (DRC, LVS, LU.b and wide-metal spacing, and a worst loop margin of 48.07 degrees at ff
1.32 V 0 C).

The figures below are from the extracted core with seeds 1 to 30. The rows marked CI are from
the last clean CI run, and the tt row before the fix was rerun here with the same result.

| Corner | Layout | Resolved | Untrimmed mean, sigma (mV) | Trimmed mean, sigma (mV) | pol = 1 |
|---|---|---|---|---|---|
| tt | one tail column | 27 of 30 | -4.45, 3.60 | -4.18, 2.10 | 81% |
| tt | twinned tail | 25 of 30 | -0.27, 3.78 | 0.00, 2.26 | 56% |
| ff_hot | one tail column (CI) | 30 of 30 | -3.58, 4.91 | -3.01, 2.38 | 77% |
| ff_hot | twinned tail | 30 of 30 | -0.31, 4.82 | 0.15, 2.23 | 57% |
| ss_cold | one tail column (CI) | 10 of 30 | -4.91, 2.91 | -4.80, 1.58 | 100% |
| ss_cold | twinned tail | 7 of 30 | 0.70, 5.01 | -0.90, 2.18 | 57% |

With no mismatch the offset deck gives these trip points before and after the trim. The tt
figures are from `--samples 0`, and the other corners from hand copies of the same deck.

| Corner | One tail column (mV) | Twinned tail (mV) |
|---|---|---|
| tt | -3.97, -3.89 | -0.0007, -0.065 |
| ff_hot | -3.33, -2.98 | -0.0007, 0.124 |
| ss_cold | -3.99, -3.73 | -0.012, 0.034 (one search step left comp between the rails) |

The latch bench at tt (`signoff sim signoff/awasar.toml latch --corner tt --samples 0`) now
gives a trip point of -0.01 mV and no wrong decisions. Its delay at 0.5 mV went from 0.84 to
1.05 ns, because the old figure was helped by the offset for one sign. A copy of the netlist
with only 1.1 fF from da and db to the tail took 1.13 ns, so the larger balanced coupling does
not slow the latch. At ss_cold the same bench gives 1.57 ns at 0.5 mV and 1.92 ns near balance,
against a strobe of 2 ns, which is why most ss_cold samples still leave comp between the rails
during a search.

Note that the mean of 30 samples with a trimmed sigma of 2.3 mV has a standard error of about
0.4 mV, so the ±0.5 mV row is met by a fixed draw and not with a wide margin. The row also
needs every sample to resolve, which the slow latch on the extracted core does not allow yet.

## Tried first

Keeping the columns of nets without a mirrored partner 3 um away from the columns of the
mirrored pairs moved the tail column to 5 um from da's. It left -1.0 mV, because da still had
0.3 fF more to the tail and db 0.43 fF more to vss. Running the tail tracks symmetrically as
well gave -0.94 mV. Balancing da and db alone in that netlist took it to 0.0007 mV, so the rest
was still in those two nets. The rule also moved about a dozen columns, most of them the trim
loop's, and with 6 um it found no free column for `xtrm/enn`. It was not kept.

## First decision after an idle

The first strobe after a long idle can decide wrong near balance. In tt sample 2 with reltol
1e-3, the search after ready read 0 at zero input and 1 at every later input down to +0.5 uV,
so it ended at +0.0002 mV. With two strobes before the search that are not read, the same run
gave -0.71 mV, in line with reltol 1e-4 (-0.75 mV) and with the loop's own view at the hold
instant (avp - avn = 2.46 mV, which is 0.76 mV at the input). The latch idles for about 1 us
before either search, and ga and gb float while it does. A result of exactly ±0.0007 mV
(untrimmed) or ±0.0002 mV (trimmed) in a mismatch sample is this fault. The runs above have one
at tt before the fix, and two at tt and three at ff_hot after it.

XR3 and XR4 now ground ga and gb in reset (`doc/failures/latch.md`). With them, and with the
searches of ten steps, the fault leaves ±0.016 mV. Over 30 samples a corner (`signoff sim
signoff/awasar.toml offset --corner X`, extracted) no sample at tt or ff_hot ends there, and one
at ss_cold does (sample 10, +0.016 mV after the trim), so it may remain at ss_cold, where the
latch is slowest.

## Present layout

With the tail between XM1 and XM2 and XR3 and XR4 in the latch, the same 30 seeds give:

| Corner | Resolved | Untrimmed mean, sigma (mV) | Trimmed mean, sigma (mV) | pol = 1 |
|---|---|---|---|---|
| tt | 30 of 30 | 1.45, 4.45 | 0.558, 2.34 | 33% |
| ss_cold | 29 of 30 | 1.95, 3.30 | 0.773, 2.08 | 31% |
| ff_hot | 30 of 30 | 1.52, 5.76 | 0.427, 2.54 | 43% |

The trimmed mean is within 0.5 mV at ff_hot and just outside it at tt. The untrimmed mean is now
positive by 1.5 to 2 mV, although the latch bench without mismatch puts the trip point within
0.05 mV of zero, so a term that appears only with mismatch is left, and the trim removes most
of it. It is not located yet.

## Search tolerance

Ten samples on the extracted core before the fix were run at tt and ff_hot with reltol 1e-4 and
1e-3 (hand copies of the offset deck, same seeds, one thread each).

| Corner | CPU for 10 samples, 1e-4 / 1e-3 (s) | Largest change, untrimmed / trimmed (mV) | Samples ending at the first-decision value |
|---|---|---|---|
| tt | 411 / 226 | 0.14 / 0.12 | 1e-4: 0, 1e-3: 2 |
| ff_hot | 400 / 202 | 1.18 / 0.99 | 1e-4: 3, 1e-3: 1 |

Sample 5 at tt failed its search with 1e-4 and resolved with 1e-3, and the largest changes
leave out the samples that ended at the first-decision value. At tt the setting matters little
once those are left out. At ff_hot it moved four samples by 0.4 to 1.2 mV. For two of them
(samples 6 and 9) we also ran reltol 1e-5, which gave -4.95 and +0.008 mV after the trim. That
is within 0.04 mV of 1e-4, while 1e-3 was about 1 mV off in both, with or without two unread
strobes before each search. The deck keeps 1e-4.
