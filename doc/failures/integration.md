# Integration failures

## Operating point of the whole macro

The first ramp run stopped in the operating point ("Transient op failed, timestep too small", vref and vcm
at NaN, tt). The whole-circuit decks now ramp vdd, vref, vcm and the inputs from zero in 20 ns with pd
high, which is also the order the macro requires, so the starting point is all nodes at zero.

## Whole-circuit run too slow for CI

At the tolerances the block benches use (gear, reltol 1e-4, 100 ps output step) the ramp deck ran
200 ns in about 6 minutes of CPU at tt. Runs with the clock held still took 14 s for the same span, so
almost all of the time goes into the clock edges, about 46 time points a clock cycle over roughly 1,100
PSP transistors. The ramp and power-down decks now use trapezoidal integration, the default reltol of
1e-3 and a 1 ns output step (200 ns in 96 s). A smooth clock with no breakpoints and a larger trtol were
both tried and did not help. The whole ramp still takes about half an hour of CPU a run.

## Offset bench over the CPU budget

The first offset deck ran the co-simulated controller and the clock generator through a 120-clock
detect step, the trim and a search after ready. One sample took 6.5 minutes of CPU, which is about
585 CPU-minutes for the row's 90 samples. The deck now plays the controller itself: it strobes the
comparator only during detect and during the search after ready, stops at the end of detect to set pol
from the last seven decisions, and lets the 300 trim clocks pass without a clock edge. A sample now takes
about 45 s. The whole wake with the real controller and clock generator is still run by the ramp bench.

## Unresolved decisions near the trip point

In one of two samples at tt, the decisions after the trim disagreed over about 0.5 mV around the trip
point (1, then 0, then 1). The latch leaves a decision unresolved there and comp keeps the one before
(see `comparator.md`). The offset script now takes the trip point as the middle of that band, prints
the band's width, and fails when the band is wider than 2 mV.

## Decisions left at their trial value at ss_cold

In the full run, both ss_cold ramp samples missed (worst errors 128 and 129 LSB). For every point below
x = 112 the code was 128 or 129, so the MSB stayed 1; from x = 112.25 to 224.25 the codes came 15 to
33 LSB high; and one sample gave 127 for x = 255.75. tt and ff_hot were within 0.75 LSB.
The step deck (`benches/step.sp`, `signoff sim signoff/awasar.toml step --corner ss_cold`, schematic)
converts x = 128.25 once at 250 MHz and once with a 64 ns clock, and reads the top plates, the latch
input and done at each strobe. It found two causes:

- The latch is slow at ss 1.08 V 0 C even for large inputs. done rose 1.39 to 1.82 ns after the
  strobe with 119 to 455 mV at the latch input, and only in the next strobe (5.4 ns) with 10 mV. A bit
  cell stores a decision only while done and the strobe are both high, so a done that rises within
  about 0.2 ns of the strobe's end does not turn the cell over, and the bit keeps its trial value of 1.
  Three 0 decisions on 35 to 48 mV at the top plates were lost this way, and the code was 139 at full
  speed against 128 with the slow clock. The plan needs 0.5 mV resolved within 0.8 ns.
- The first trial is late. At the first strobe the top plates stood at 19.3 mV against -1.1 mV settled
  (4.5 LSB), because the MSB trial starts only after the sampling request, both sampling phases and the
  plate enables have fallen, which at ss_cold leaves about 1 ns before the strobe. The later trials
  settled to within 0.4 LSB of a 0.3 V step (strobe 2).

This is the first attempt at the ss_cold ramp, and it is still open. The next steps are a faster
latch (an NMOS regenerative stage that the PMOS input stage feeds, or a higher latch input level)
and a first trial that starts a full clock before its strobe.

## Bit-cell deck lost its operating point at ss_cold

With the supplies already up at time zero, the bit-cell deck's operating point failed at ss 1.08 V
0 C (gmin and source stepping both gave up, even with KLU), so the late_decision row had no figure
there. The deck now raises its supplies, references, inputs, pd and sample from zero in 0.5 ns, as
the whole-circuit decks do, and the row reads 0 at ss_cold (`signoff sim signoff/awasar.toml bitcells
--corner ss_cold`).

## Top plates kicked below ground in power-down

The power-down bench read 0.171 uA from vdd and another 0.337 uA from vcm (`signoff sim
signoff/awasar.toml pd --corner tt`, schematic). A probe of the same deck showed that the top plates
floated in power-down. While the supplies ramped, the bottom plates rose to about 0.37 V and then
went to vss once the power-down logic settled, which kicked both top plates to -0.25 V. The
top-plate switches, with their gates at 0 V and their sources at -0.25 V, were then half on and
recharged the plates from vcm for microseconds (0.40 uA at 300 ns, 0.30 uA at 400 ns). The clock
generator now holds sample_e high in power-down, so the top plates sit at vcm and nothing floats.
The same bench then read 0.171 uA from vdd, 0.003 uA from vref and 0.001 uA from vcm, 0.175 uA in
all.

## First trial had half a period

The controller dropped sample and raised strobe_en on the same rising edge, so the first strobe came
half a period after tracking ended and the MSB trial had about 1 ns at ss_cold (4.5 LSB short at its
strobe in the step deck). Tracking now ends on the falling edge in the middle of the second sample
clock. The controller's sample is the OR of a rising-edge flop that is high for the first sample
clock and a falling-edge copy of it, so tracking lasts 1.5 clocks. ptr7 rises half a period before
tracking ends and strobe_en a clock later, so the MSB trial starts as the plates are enabled and has
a whole period before its strobe.

## Offset searches at reltol 1e-3

The offset deck now finds each trip point by a successive-approximation search of 16 strobes,
which cut a sample from about 45 s to about 25 s. At reltol 1e-3, 4 of the 30 ff_hot samples
stopped with a time step too small while the latch regenerated near balance, and reruns of single
samples disagreed with each other: one ff_hot sample gave a trimmed trip point of -2.58 mV at 1e-3
with trap, +5.17 mV at 1e-4 and +5.16 mV at 1e-5. The held well integrates currents of a few nA for
over a microsecond, and the loose tolerance lets that charge drift. The deck now runs at reltol
1e-4, where every one of the 90 samples gave a value (about 35 s each), and the 1e-5 rerun of two
samples agreed within 0.05 mV. The whole-circuit ramp still runs at 1e-3. Its codes have been
compared with and without the speed options, but not at a tighter tolerance.

## Ramp stopped at ff_hot, mismatch sample 1

With the reworked latch, the clean-clone CI of 7dafee1 ran every ramp but one to its end. Mismatch
sample 1 at ff_hot stopped in the conversions with "timestep too small" at 1.4726 us, after 15,908
time points, and the OSDI model of two of the comparator's rhigh resistors warned that their
voltage exceeded its vmax just before. The other five mismatch runs and the runs without
mismatch at all three corners converted. The cause is not found yet, and the run counts as a
failed run of the ramp and wake rows, which `signoff/pending` lists.
