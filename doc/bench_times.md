# Bench times against the CPU budget

The plan gives every bench a CPU budget, 180 CPU-minutes for the whole of CI. The times below are
minutes of one core. Those of the full run come from one `signoff run signoff/awasar.toml` on an 8-core
machine with up to nine ngspice runs at once, each run single-threaded: a run's time is the gap between
its deck being written and its last log being written, read off the file times of its folder in
`build/signoff/awasar/spec`. With one run a core this is close to the run's CPU time, but it is a wall
time, not a CPU count. The rows marked "sim" were timed with `/usr/bin/time` around `signoff sim
signoff/awasar.toml BENCH --corner ss_cold`, or from the file times of that run's folder; they are the
only benches timed with `signoff sim` at ss_cold, as the review asked for each.

| Bench | Runs in a full run | ss_cold, one run | Full run, all runs | Plan's budget, one run |
|---|---|---|---|---|
| ramp, whole circuit, 2.4 us | 7 (tt, and two samples at each corner) | 42.2 min (longest sample) | 304 min | 6 min |
| ramp at 400 MHz (stretch row `ramp_40msps`) | 3 | 34.6 min | 108 min | none |
| offset, one mismatch sample | 90 (30 a corner) | 1.0 min (longest) | 75 min | 20 s |
| trim, ten cases in one run | 12 (four points a corner) | 1.2 to 1.3 min | 15 min | 1 min |
| loop, AC at small and full trim | 12 | 0.1 to 0.7 min | 2.5 min | 10 s |
| bias, start-up | 12 | under 0.1 min | 0.6 min | 10 s |
| hold, 10 us at 105 C | 3 | 0.3 min | 0.9 min | 3 min |
| pd, controller netlist included | 1 (tt) | 3.7 min of CPU (sim) | 3.2 min | 1 min |
| bitcells, one conversion | 3 | 1.1 min (sim) | about 3 min | none |
| switches, DC sweeps | not run (no row) | 7 s (sim) | | none |
| ctrl_smoke, controller alone | not run (no row) | 3 s (sim) | | none |
| step, DAC and comparator, two conversions | not run (no row) | 7.3 min (sim) | | none |
| logic, Icarus | 1 | | seconds | none |

The full run takes about 510 CPU-minutes (summed as above) and 87 minutes of wall time on 8 cores, far over
the 180 CPU-minute budget and the 30-minute aim. The ramp is the cause: 2.4 us of the whole macro with
every clock edge resolved takes about 40 minutes a run at any corner, and the specification asks for
seven of them, three more at 400 MHz. The offset row's 90 samples come second. This is open and
listed in `signoff/pending` as `cpu_budget`.
