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

## Ramp stopped with "timestep too small" at ff_hot

Mismatch sample 1 of the ramp at ff_hot stopped at 1.41651 us, after 17,166 time points, with
ngspice cutting the step down to 1.25e-21 s. We reran the deck that `signoff sim
signoff/awasar.toml ramp --corner ff_hot --samples 2` writes by hand, with the extracted core, and
wrote every node to a raw file up to the stop. The stop falls in the fourth strobe of the second
conversion (x = 16.25, so the bit-4 trial leaves the comparator about 0.25 LSB), where the latch
regenerates slowly from near balance (qa and qb both still at about 1.1 V and falling).

The raw file shows trapezoidal integration ringing from point to point on the clock nodes.
clk_core fell 0.25 ns before the stop and then sat at ground while its last six steps went -98,
+62, -42, +28, -21 and +16 mV. The clock generator's core, set_b, set and clock_late_b, and the mid
node of the DAC's dv gate, rang the same way, and the clk pin itself (50 ohm into the clock
generator's input gate, a time constant far below the step) alternated by 0.13 mV with almost no
decay. No node was more than 0.13 V beyond a rail. The earlier deck with the points x = 16k - 0.25,
which stopped in the same way, ran to its end with the schematic comparator and with gear, and
this deck runs to its end with damped trapezoidal integration. We therefore treat the stop as a
problem of the integration on stiff nodes, and not of the circuit.

ngspice's `xmu` option blends backward Euler into the trapezoidal rule (0.5 is the plain rule,
0 is backward Euler). The ramp deck now sets `xmu=0.4`, which damps the point-to-point ringing.
Every run below gives the same codes as before or better, and a wake within 0.04 ns.
The cost is close to plain trap's. Over the four runs that both finish, damped trap took 3.9%
more Newton iterations and 5% more CPU (44.8 against 42.5 minutes), most of it at tt (13% more
iterations). At ff_hot it took 7 to 10% fewer, so with the run at ff_hot without mismatch the
five runs come out within 1.3% of each other.
Each run is a hand run of the deck that signoff writes, with the extracted core, timed with
`/usr/bin/time -v` on the shared machine (one thread, two of our runs beside a CI run, so a
CPU figure moves by about 5% from run to run). Newton iterations are the steadier measure of cost.

| Run | Plain trap: codes, wake, points, Newton iterations, CPU | Trap with xmu=0.4: the same |
|---|---|---|
| tt, no mismatch | every code floor(x), 1.34441 us, 32,674, 185,746, 14.1 min | every code floor(x), 1.34441 us, 31,000, 210,023, 15.7 min |
| ss_cold, sample 1 | every code floor(x), 1.34458 us, 27,862, 124,810, 9.5 min | every code floor(x), 1.34456 us, 27,830, 126,100, 9.6 min |
| ss_cold, sample 2 | every code floor(x), 1.34457 us, 27,991, 123,369, 9.6 min | every code floor(x), 1.34456 us, 28,155, 129,190, 9.7 min |
| ff_hot, sample 1 | stops at 1.41651 us after one code, 17,166 points, 6.1 min | every code floor(x), 1.34436 us, 27,624, 123,680, 10.5 min |
| ff_hot, sample 2 | every code floor(x), 1.34436 us, 31,228, 131,511, 9.3 min | every code floor(x), 1.34432 us, 28,109, 122,196, 9.8 min |
| ff_hot, no mismatch | floor(x) - 1 for x = 16.25 to 112.25, floor(x) above (0.75 LSB), 1.34436 us, 30,947, 135,727, 11.4 min | every code floor(x), 1.34432 us, 27,744, 121,654, 9.9 min |

At ff_hot without mismatch the plain trapezoidal run gave codes one below floor(x) from x = 16.25
to 112.25. Damped trap gives floor(x) there, as gear did on the x = 16k - 0.25 deck and as the
model expects from its 0.36 mV of residual offset, so those low codes came from the integration
as well.

The case stays in CI twice. Mismatch sample 1 at ff_hot is one of the runs of rows ramp and
wake_time, and the agreement bench runs the ramp deck at ff_hot without mismatch, which stopped the
same way with the first cut's sampling gates and gave the low codes with the present ones. Row
ramp_ff_hot_nominal judges that run's own codes (`ramp_error_lsb` of the agreement bench), so it
costs no ramp of its own. We have no short deck that stops with plain trap. `signoff sim
signoff/awasar.toml ramp --corner ff_hot --samples 0` gave 0.25 LSB at ff_hot without mismatch and
0.25 LSB for ramp_40msps there (extracted core, 17.3 CPU-minutes for the two runs).

| Attempt | Outcome |
|---|---|
| schematic comparator (x = 16k - 0.25 deck) | runs to its end with every code right, but the extracted core is what signoff simulates |
| method=gear, reltol 1e-3, KLU | runs to its end with every code floor(x) (x = 16k - 0.25 deck, 12.7 CPU-minutes), but the whole ramp at ss_cold took 26.3 CPU-minutes against 17.0 with trap (35,332 points against 26,405); rejected for CPU |
| trap with xmu=0.4 | every run converts with the codes of the table; taken |
| trap with xmu=0.45 (tt and ff_hot sample 1) | ff_hot sample 1 converts with every code floor(x) (126,959 iterations, 9.5 min), but tt took 207,511 iterations and 15.8 min, no cheaper than 0.4; not taken |
