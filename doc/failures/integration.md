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
