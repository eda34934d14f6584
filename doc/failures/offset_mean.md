# Systematic offset of the extracted comparator

## Tail coupling into da

With the first drawn core the trip point sat about 4 mV below zero before and after the wake
trim at every corner, with no mismatch (-3.97 and -3.89 mV at tt, `signoff sim
signoff/awasar.toml offset --corner tt --samples 0`, extracted), against under 0.4 mV on the
schematic. The trim nulls the preamplifier outputs as its averagers see them, so an offset that
arises in the latch stays. The latch bench missed it because its search covered only ±0.16 mV.

The integrating stage's tail rises towards vdd at the start of every strobe and kicks da and db
through their wiring. The layout gave the tail one Metal5 column 0.9 um from da's, and
extraction gave 2.74 fF from da to the tail against 0.78 fF from db, so da rose first and comp
went to 1 as if inp were above inn. We balanced the extracted couplings of one group of nets at
a time in a copy of the netlist and reran the untrimmed search by hand at tt:

| Nets balanced | Trip point before the trim (mV) |
|---|---|
| none | -3.97 |
| inputs, preamplifier outputs, wells and averager taps | -3.68 |
| every latch net | -0.09 |
| da to tail alone | -1.22 |

Each device of the preamplifier and latch pairs extracts into as many instances as its twin,
with the same sizes and junction areas, so the split itself adds no offset.

| Attempt | Result (extracted, seeds 1 to 30 where a mean is given) |
|---|---|
| columns of unmirrored nets kept 3 um from the mirrored pairs | -1.0 mV with no mismatch, and the trim loop's columns no longer fitted at 6 um; not kept |
| a second, mirrored tail column | -0.0007 mV at tt with no mismatch; trimmed mean 0.00 mV at tt and 0.15 mV at ff_hot, but only 7 of 30 samples resolved at ss_cold |
| XMT between XM1 and XM2, no tail column (kept) | see below |

## Present layout

With XMT between XM1 and XM2 and XR3 and XR4 grounding ga and gb in reset (`doc/failures/latch.md`),
`signoff sim signoff/awasar.toml offset --corner X` on the extracted core gives:

| Corner | Resolved | Untrimmed mean, sigma (mV) | Trimmed mean, sigma (mV) | pol = 1 |
|---|---|---|---|---|
| tt | 30 of 30 | 1.45, 4.45 | 0.558, 2.34 | 33% |
| ss_cold | 29 of 30 | 1.95, 3.30 | 0.773, 2.08 | 31% |
| ff_hot | 30 of 30 | 1.52, 5.76 | 0.427, 2.54 | 43% |

The trimmed mean is just outside 0.5 mV at tt. With a trimmed sigma of 2.1 to 2.5 mV the mean of
30 has a standard error of about 0.4 mV, so the row is met or missed by a fixed draw. The
untrimmed mean of +1.5 to +2 mV appears only with mismatch (the latch bench puts the trip point
within 0.05 mV of zero without it), and it is not located yet.

## First decision after an idle

The first strobe after about 1 us of idle could decide wrong near balance, because ga and gb
floated and kept an old decision. A search that ended at exactly ±0.0007 mV (untrimmed) or
±0.0002 mV (trimmed) was this fault. XR3 and XR4 now ground ga and gb in reset, and the searches
run ten steps. One sample at ss_cold (sample 10) still ends at +0.016 mV, the value this fault
leaves now.

## Search tolerance

| Setting (ten samples, hand copies of the offset deck) | CPU for 10 samples | Largest change against 1e-4 | Outcome |
|---|---|---|---|
| reltol 1e-3 at tt | 226 s against 411 s | 0.14 mV untrimmed, 0.12 mV trimmed | |
| reltol 1e-3 at ff_hot | 202 s against 400 s | 1.18 mV untrimmed, 0.99 mV trimmed | rejected |
| reltol 1e-5 at ff_hot, samples 6 and 9 | | within 0.04 mV | 1e-4 is converged and kept |
