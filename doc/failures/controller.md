# Controller design failures

These are the problems we hit while bringing up the SAR controller and its co-simulation, with the fix for each.

## Gating cell instance named `cell`

The first synthesis run stopped in read_slang with "expected a declaration name" at the instance of `sg13g2_lgcp_1`. The instance was called `cell`, which is a Verilog configuration keyword. Verilator and Icarus had accepted it because they never compile the `SYNTHESIS` branch. The instance is now `gating_cell`.

## Blocking assignment in the gate latch

Verilator's lint flagged a non-blocking assignment inside `always_latch` (COMBDLY) and warned that it would run as a blocking one. The behavioural latch of the clock gate uses a blocking assignment, as Verilator expects for latches.

## No reset when pd starts high in Icarus

An Icarus bench that declared `pd` with an initial value of 1 left every output unknown, because no rising edge of pd ever reached the asynchronous reset. The silicon has no such problem, since the flop's clear is level-sensitive. The reset test therefore starts pd unknown and asserts it at 1 ns, as it would be during the supply ramp, and it fails on any unknown output from then on.

## Comparisons in the smoke deck's control block

`let x = a > b` in an ngspice control block is read as an output redirect ("ambiguous output redirect"), so the valid count and the code came out as -1 or missing. The deck uses the `gt` operator instead.

## Missing co-simulation library does not stop ngspice

When `$ROOT` was left unreplaced in a hand run, d_cosim printed "failed to load simulation binary" and the transient went on with every controller output at 0. Only the failed measures showed it. Every smoke figure rests on a measure of a controller output, so a missing library voids the run instead of passing quietly. Hand runs must replace `$ROOT` in `benches/controller.inc` as well as in the deck.
