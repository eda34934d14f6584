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
| ramp, whole circuit, 16 conversions after the wake | 7 (tt, and two samples at each corner) | 11.4 min (sim, each sample); 19.0 min (sim, no mismatch, 300 trim clocks, with eight other runs on the machine) | 16.3 min (sim) | 10 min |
| ramp at 400 MHz (stretch row `ramp_40msps`) | 3 | not timed | not timed | none |
| offset, one mismatch sample | 90 (30 a corner) | 0.67 min (sim) | 0.57 min (sim) | 0.5 min |
| trim, ten cases in one run | 12 (four points a corner) | 1.9 to 2.1 min (user) | | 1 min |
| loop, AC at small and full trim | 12 | 0.1 to 0.2 min (user) | | 0.2 min |
| hold, trim then 400 converting clocks and idle to 10 us | 3 | 4.9 min (user) | | 3 min |
| latch | 3 | 0.65 min (user) | 0.64 min (user) | none |
| bitcells, one conversion | 3 | 0.6 to 0.75 min (user) | 0.66 min (user) | none |
| switches, DC and AC sweeps | not run (no row) | up to 1.1 min | | none |
| step, DAC and comparator, two conversions | not run (no row) | 16.1 min (sim) | | none |
| bias, start-up | 12 | under 0.1 min | | 0.2 min |
| pd, controller netlist included | 1 (tt) | | about 4 min (first cut) | 1 min |
| logic, Icarus | 1 | | seconds | none |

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
1.1961 V with the options, wellp at 1.1962 V without). Each
unit capacitor of the DAC is now its own instance (512 in all), because copies made with `m` share
one mismatch draw. The kit's `cap_cmim` has a 55 mohm series resistor and so an inner node, and the
512 units cost 46% more CPU than one instance a bit, which undoes most of the gain from halving
the DAC's logic (934 devices down to 493).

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
0.16% of the ramp, and the same share of the offset, trim and hold decks, which run the same wake.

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

## Where the budget stands

One `.ci/run` on a clean clone of 4946e2b (comparator extracted, 250 trim clocks) took 39 minutes on
8 cores and 268 CPU-minutes (16,087 s of user time by `/usr/bin/time` around `.ci/run`), over the
200 CPU-minute bound. The earlier CI of the schematic with 330 trim clocks added up to about 245
minutes read off its run folders. The shorter trim cut the ramp's time points by 13%, but the
run as a whole rose. How much of that comes from the extracted comparator, the third trim loop's
extra devices and the 400 MHz ramp at ss_cold, which no longer resolves, was not measured. A 2-core machine would need over two hours. This is open and
listed as `cpu_budget` in `signoff/pending`.
