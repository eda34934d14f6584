# Bench times against the CPU budget

CI must stay within 200 CPU-minutes, which is about 30 minutes on 8 cores and about 100 on 2. The
times below are minutes of one core for one run of a deck, on the schematic. A "sim" figure comes
from `signoff sim signoff/awasar.toml BENCH --corner CORNER` on an 8-core machine shared with up to
eight other single-threaded ngspice runs, and is read off the file times of the run folder (the
gap between the deck being written and its log), so it is a wall time of one run rather than a CPU
count. Figures marked "user" are the CPU time that `/usr/bin/time` reported for a hand run of the
same deck.

| Bench | Runs in a full run | One run at ss_cold | One run at tt | Plan's budget, one run |
|---|---|---|---|---|
| ramp, whole circuit, 16 conversions after the wake | 7 (tt, and two samples at each corner) | 9.6 to 9.7 min (user, hand runs of samples 1 and 2 with xmu=0.4 and the 512-unit DAC, loaded machine) | 15.7 min (user, same); 12.5 min with one DAC instance a bit (user, sim, loaded machine) | 10 min |
| ramp at 400 MHz (stretch row `ramp_40msps`) | 3 | not timed | not timed | none |
| offset, one mismatch sample | 90 (30 a corner) | 0.67 min (sim) | 0.57 min (sim) | 0.5 min |
| trim, fifteen cases in one run, gear at reltol 1e-3 | 13 (four points a corner, and tt at 1.2 V 27 C) | about 2.4 min (user, 560 to 590 s for the four points of a corner, loaded machine) | | 1 min |
| loop, AC at small and full trim and of the coarse phase, six cases | 12 in each of the two configurations | about 0.8 min (user, 580 s for the 12 runs, loaded machine) | | 0.2 min |
| hold, trim then 400 converting clocks and idle to 10 us | 3 | 4.9 min (user) | | 3 min |
| latch | 3 | 0.65 min (user) | 0.64 min (user) | none |
| bitcells, two conversions on the clock generator's strobe and kit-flop pointers | 3 | 2.6 min (user, sim) | 2.9 min (user, sim) | none |
| switches, DC and AC sweeps | not run (no row) | up to 1.1 min | | none |
| step, DAC and comparator, two conversions | not run (no row) | 16.1 min (sim) | | none |
| bias, start-up | 12 | under 0.1 min | | 0.2 min |
| pd, controller netlist included | 1 (tt) | | about 4 min (first cut) | 1 min |
| logic, Icarus reset test and self-checking bench | 1 | | 7 s (sim) | none |
| model, block decks and the model | 3, and 3 more in the sampling-gate fault | 0.9 min (user, hand run of `python3 -m model.bench`) | | 3 min |
| agreement, block decks, the ramp deck and the model | 3 | | 20.8 min (user, `/usr/bin/time` around sim agreement) | 11 min |
| flow, OpenROAD flow, gate-level activity and power | 1 | | 2.0 min (user and system, sim flow) | 10 min with the logic |

## What was measured on the ramp

The first 600 ns of the ramp deck at tt (the bias phase) were run by hand with three settings, on
the circuit of the first cut and on the present one.

| Circuit | Settings | Time points | CPU |
|---|---|---|---|
| present | default (ngspice lowers trtol to 1 for the XSPICE devices) | 12,797 | 213 s |
| present | `set xtrtol=7` and `.option klu` | 7,606 | 167 s |
| present, but each DAC bit one `cap_cmim` with `m` | `set xtrtol=7` and `.option klu` | 7,347 | 114 s |
| first cut | `set xtrtol=7` | 7,255 | 194 s |
| first cut | `set xtrtol=7` and `.option klu` | 7,255 | 179 s |

The options cut the time points by 41% and the CPU by 22%. The ramp deck now sets both. The whole
ramp at tt gave the same 16 codes (every one floor(x)) and the same wake of 1.6644 us with and
without them (`signoff sim signoff/awasar.toml ramp --corner tt`, and a hand run of the same deck
with both options removed, which took 22.6 CPU-minutes). The power came out at 0.5238 and 0.5229 mW.
With no mismatch detect decides at balance, and the two runs chose opposite wells (welln held at
1.1961 V with the options, wellp at 1.1962 V without).

Copies made with `m` share one mismatch draw, so the DAC's units were then typed out as 512
instances. The kit's `cap_cmim` has a 55 mohm series resistor and so an inner node each, and the
units cost 46% more CPU than one instance a bit. Each bit is now one instance with the area and the
perimeter of its units (a strip about 1.1 um wide for the upper bits). The kit's cmim is an area
term plus a perimeter term, scaled by one draw of 1% um over the root of the area, so the strip has
the capacitance of its units together and the spread of their sum. An ac analysis gave 1.009254 pF
for the MSB strip and for 128 unit instances alike (tt).

| DAC array (ramp deck at tt, no mismatch) | Time points | CPU | Outcome |
|---|---|---|---|
| 512 unit instances, first 700 ns (hand run of the CI's tt deck, loaded machine) | 7,755 | 291 s | |
| one instance a bit, first 700 ns (same deck and machine) | 7,440 | 203 s | 30% less |
| 512 unit instances, whole ramp (clean-clone CI of ebd23af) | 27,202 | not timed | 16 codes floor(x), wake 1.34441 us, 0.610769 mW |
| one instance a bit, whole ramp (`signoff sim signoff/awasar.toml ramp --corner tt --samples 0 --at fclk=2.5e8`) | 26,490 | 752.7 s (user, with about 14 other runs on the 8 cores) | the same 16 codes, wake and wells, 0.610766 mW; taken |

In the bias phase the macro takes 43 time points a clock. With pd held high, so that only the clock
input moves, it takes 24, which is the floor that the 100 ps clock edges set. Gating the clock
generator's core clock chain alone gave 37. A wake that leaves only the clock input switching would
therefore save up to about 40% of the wake's time points. It is not built.

## Where the ramp's time points go

A hand run of the ramp deck at ss_cold with no mismatch (`signoff sim signoff/awasar.toml ramp
--corner ss_cold --samples 0 --at fclk=2.5e8`, 22 minutes of wall time on a loaded machine) took
29,409 time points. Counted by phase from the written waveform:

| Phase | Clocks | Time points | Points a clock |
|---|---|---|---|
| supply ramp and power-down | 12 | 311 | 25 |
| synchroniser | 3 | 125 | 42 |
| bias | 64 | 2,729 | 43 |
| detect | 8 | 420 | 53 |
| trim | 330 | 15,546 | 47 |
| hold | 2 | 93 | 47 |
| 16 conversions | 163 | 10,184 | 63 |

The trim phase is more than half of the ramp. Each trim clock saved removes about 47 points, or
0.16% of the ramp. The offset, trim and hold decks hold the comparator alone, and there a trim
clock costs only about 4.5 points (see below).

## Levers tried on the ramp

| Change (hand run of the ramp deck at ss_cold) | Time points | CPU | Outcome |
|---|---|---|---|
| none (reltol 1e-3, trap, KLU) | 29,409 | not timed (22 min of wall time on the loaded machine; about 13 min at the 27 ms a point of the next row) | 16 codes, every one floor(x) |
| reltol 2e-3 | 19,669 | 8.8 min | rejected: only 12 valid codes. ngspice printed "XSPICE time is behind vtime" 115 times, so the co-simulated controller ran ahead of the circuit after rejected steps |
| method=gear | not finished | over 32 min | stopped, slower than trap |
| first 600 ns, clock generator's enable-latch set and strobe-enable reset gated so that they no longer switch every clock | 6,850 against 6,394 | 330 s against 279 s | rejected: 7% more points |
| trim shortened from 330 to 250 clocks (third trim loop before the device that clears da was added, `signoff sim signoff/awasar.toml ramp --corner ss_cold --samples 0 --at fclk=2.5e8`, timed with `/usr/bin/time`) | 25,534 | 15.4 min (924 s, with up to seven other runs on the machine) | taken: 13% fewer points, every code floor(x), wake 1.3445 us; the trim phase now takes 11,656 points |

The clock-generator row shows that the point count in the wake is not set by how many gates switch each
clock. It follows the clock edges and the slow analog nodes. A wake counter on a divided clock
would remove the core clock chain's switching in the same way, so it is not expected to help
more than the 14% measured earlier with the whole core chain gated, and it was not built.

The baseline run also printed "XSPICE time is behind vtime" 17 times, once in each conversion at
the same phase (about 2.6 ns after each conversion starts), with the co-simulation 40 ps ahead.
The codes are right, and the ramp's post-processing fails any run that does not give 16 valid
codes.

## What a time point costs

A hand run of the first 300 ns of the ramp deck at ss_cold (mismatch sample 1 of the CI run, with
`rusage all`) took 3,009 time points, 229 of them rejected, and 12,817 Newton iterations, about
4.3 a point. Loading the matrix took 51.5 of the 57 s, and a `perf` profile of the offset deck put
77% of all CPU in the PSP model's evaluation and its maths library. The cost of a run is therefore
the number of Newton iterations times the number of transistors, and a lever that saves time points
but adds iterations does not help.

| Change (first 300 or 500 ns of the ramp deck at ss_cold, hand runs) | Time points | CPU | Outcome |
|---|---|---|---|
| none | 4,892 (500 ns) | 101 s | |
| controller replaced by constant sources | 4,809 | 94 s | the co-simulation costs about 6% |
| clock from a smooth source with no breakpoints (tanh of a sine, 80 ps edges) | 2,057 | 129 s | rejected: fewer points but more iterations |
| abstol 1e-10, with and without vntol 1e-5 (300 ns) | 3,005 and 2,991 | 67 s and 67 s against 59 s | rejected: the same iterations |
| chgtol 1e-13 (300 ns) | 1,917 | 52 s against 59 s | rejected: the whole ramp at tt stopped with "timestep too small" at 1.657 us, in the conversions |
| trtol 14 instead of 7 (`set xtrtol=14`, 300 ns) | 2,502 | 58 s against 59 s | rejected: 5% fewer iterations, no gain |

Within a clock of the wake, a third of the points fall in the 0.3 ns after each clock edge and
another third at 100 ps spacing over the 0.7 ns after it, while the clock generator's chain (the
enable latch, the core clock's four stages and the strobe-enable latch) switches. With pd high,
where only the clock input moves, a clock takes 24 points.

## The comparator decks

The offset, trim and hold decks hold the comparator and bias alone and play the controller, so
their wake is cheap. In the offset deck at tt (sample 1 of the CI run, 7,471 points, 40.5 s), the
250 trim clocks took 1,135 points and the 48 strobes of the two searches and the vote 5,813: a
strobe costs about a hundred points at reltol 1e-4.

| Change | CPU | Figures |
|---|---|---|
| trim deck, trap instead of gear at reltol 1e-4 (ten cases at ss 1.08 V 105 C, extracted) | 129 s against 150 s | every residual within 0.001 mV |
| trim deck, trap at reltol 1e-3 | 80 s | every residual within 0.04 mV; taken |
| hold deck, trap instead of gear at reltol 1e-4 (ff 1.32 V 105 C, extracted) | 335 s against 406 s | drift 0.3775 against 0.3776 mV, window 1396 against 1397 clocks; taken |
| hold deck, trap at reltol 1e-3 | 197 s | drift 0.384 mV, but the extrapolated window moved to 1419 clocks; rejected |
| offset deck, searches of 12 steps instead of 16 and a vote step of 8 clocks instead of 16 (tt, two samples) | about 20% less | -8.26 and 0.74 mV untrimmed, -3.68 and -0.74 mV trimmed, against -8.25, 0.74, -3.69 and -0.75 mV; taken |
| offset deck, searches of 10 steps (ff_hot, ten samples, reltol 1e-4) | 34 s a sample on the loaded machine | taken |
| offset deck, reltol 1e-3 (tt, sample 1) | 20.5 s against 40.5 s | -8.16 and -3.694 mV against -8.25 and -3.691 mV |
| offset deck, reltol 1e-3 (ff_hot, the same ten samples) | 22 s a sample against 34 s | rejected: untrimmed trip points moved by up to 1.7 mV and trimmed ones by up to 1.3 mV, and the trimmed mean from -2.40 to -1.94 mV |
| offset deck, reltol 1e-5 (ff_hot, samples 1 and 4, which moved most) | 43 s each | within 0.04 mV of 1e-4, so 1e-4 is converged |
| offset deck, trtol 20 at reltol 1e-4 (ff_hot, samples 1 and 4) | 21 s against 26 s | rejected: sample 1 moved by 0.28 mV |
| loop deck, first pinned sweep in 2 mV steps instead of 0.5 mV (tt, four points) | 118 s against 140 s | rejected: at ss 1.08 V 0 C the -40 mV case ended on an operating point with a loop gain of -25 dB |

## Where the budget stands

One `.ci/run` on a clean clone of 942277e took 39.5 minutes on an otherwise idle 8-core machine and
275 CPU-minutes (16,471 s of user time by `/usr/bin/time` around `.ci/run`), over the 200
CPU-minute bound. The CI of ebd23af, with the model, agreement and flow benches in and the DAC
still as 512 units, took 317 CPU-minutes, but on a machine shared with six to eight other runs, so
the two are not comparable. The CI of 7dafee1, before those benches, took 213. Read off the run
folders of 942277e (the gap between each deck and its log, with eight runs at a time):

| Bench | Runs | Minutes | 7dafee1 |
|---|---|---|---|
| ramp (17 conversions, damped trap, one capacitor a bit) | 10 | 100.1 | 94.5 |
| offset | 90 | 44.8 | 42.7 |
| trim (fifteen cases, gear at reltol 1e-3) | 13 | 30.9 | 15.9 |
| loop, awasar and comparator (six cases with the coarse phase) | 24 | 21.0 | 19.7 |
| hold | 3 | 19.1 | 15.6 |
| bit cells (two conversions on the clock generator's strobe) | 3 | 7.9 | in the 4.5 below |
| latch | 3 | 4.8 | 4.2 |
| polarity fault, trim bench at tt alone | 1 | 2.6 | 15.4 |
| pd and bias | 13 | 2.8 | 4.5, with the bit cells and the logic |

The agreement and model benches, whose decks run in their own folders, the flow, the faults of
the logic and the layout, the build and the tests take the remaining 40 or so minutes, most of it
the agreement bench's three ramps. Each ramp took 9.3 to 10.7 minutes with eight runs on the
machine. The levers taken since 7dafee1 (one capacitor a bit, faults on one-run rows) saved about
30 minutes, and the repairs of the review (damping, the first code's conversion, the trim's floor
cases on gear, the coarse loop's cases and the bit cells on kit flops) added about as much. This is
open and listed as `cpu_budget` in `signoff/pending`.
