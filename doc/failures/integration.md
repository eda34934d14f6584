# Integration failures

| Failing case | Cause | Fix |
|---|---|---|
| first ramp stopped in its operating point (vref and vcm at NaN, tt) | no consistent starting point with the supplies up | every whole-circuit deck raises vdd, vref, vcm and the inputs from zero in 20 ns with pd high, as the macro requires |
| 200 ns of the ramp took 6 CPU-minutes at gear and reltol 1e-4 | about 46 time points a clock over some 1,100 PSP devices | trap, reltol 1e-3 and a 1 ns output step in the ramp and pd decks (a smooth clock and a larger trtol did not help) |
| one offset sample took 6.5 CPU-minutes | the deck ran the co-simulated controller and clock generator | the deck plays the controller, strobing only in detect and in the searches (about 35 s a sample) |
| decisions near the trip point disagreed over about 0.5 mV | the latch left a decision unresolved and comp kept the one before | the trip point is the middle of the band, and a band wider than 2 mV fails |
| ss_cold ramps missed by 128 LSB | done rose within 0.2 ns of the strobe's end and the bit kept its trial value, and the MSB trial started about 1 ns before its strobe | a faster latch, and tracking that ends in the middle of the second sample clock so that the first trial has a whole period |
| bit-cell deck lost its operating point at ss 1.08 V 0 C | supplies up at time zero | supplies, references, inputs, pd and sample rise from zero in 0.5 ns |
| 0.337 uA into vcm in power-down | floating top plates kicked to -0.25 V, recharged through half-on switches | sample_e held high in power-down, 0.175 uA in all (`signoff sim signoff/awasar.toml pd --corner tt`, schematic) |
| offset searches at reltol 1e-3 stopped or disagreed (-2.58 against +5.17 mV in one ff_hot sample) | the held well integrates nA for over a microsecond, and the loose tolerance lets that charge drift | reltol 1e-4 in the offset deck, within 0.05 mV of 1e-5 |

## Ramp stopped with "timestep too small" at ff_hot

Mismatch sample 1 of the ramp at ff_hot stopped at 1.41651 us, in the fourth strobe of the second
conversion, while the latch regenerated slowly from near balance. A raw file of the hand-rerun deck
up to the stop showed trapezoidal integration ringing from point to point on the stiff clock nodes
after the clk_core edge (clk_core's last six steps went -98, +62, -42, +28, -21 and +16 mV while it
sat at ground), with no node more than 0.13 V beyond a rail. The ramp deck now sets `xmu=0.4`, which
blends backward Euler into the trapezoidal rule and damps the ringing. Each run below is a hand run of
the deck that signoff writes, on the extracted core, timed with `/usr/bin/time -v` on the shared
machine.

| Run | Plain trap: codes, wake, points, Newton iterations, CPU | Trap with xmu=0.4: the same |
|---|---|---|
| tt, no mismatch | every code floor(x), 1.34441 us, 32,674, 185,746, 14.1 min | every code floor(x), 1.34441 us, 31,000, 210,023, 15.7 min |
| ss_cold, sample 1 | every code floor(x), 1.34458 us, 27,862, 124,810, 9.5 min | every code floor(x), 1.34456 us, 27,830, 126,100, 9.6 min |
| ss_cold, sample 2 | every code floor(x), 1.34457 us, 27,991, 123,369, 9.6 min | every code floor(x), 1.34456 us, 28,155, 129,190, 9.7 min |
| ff_hot, sample 1 | stops at 1.41651 us after one code, 17,166 points, 6.1 min | every code floor(x), 1.34436 us, 27,624, 123,680, 10.5 min |
| ff_hot, sample 2 | every code floor(x), 1.34436 us, 31,228, 131,511, 9.3 min | every code floor(x), 1.34432 us, 28,109, 122,196, 9.8 min |
| ff_hot, no mismatch | floor(x) - 1 for x = 16.25 to 112.25, floor(x) above (0.75 LSB), 1.34436 us, 30,947, 135,727, 11.4 min | every code floor(x), 1.34432 us, 27,744, 121,654, 9.9 min |

With plain trap the ramp at ff_hot without mismatch gave codes one below floor(x) from 16.25 to
112.25, and damping gives floor(x), so those codes came from the integration too. The case stays in
CI through rows ramp and wake_time (sample 1 at ff_hot) and row ramp_ff_hot_nominal, which reads the
agreement bench's own ramp at ff_hot without mismatch. No short deck that stops with plain trap was
found.

| Attempt | Outcome |
|---|---|
| schematic comparator (x = 16k - 0.25 deck) | runs to its end with every code right, but the extracted core is what signoff simulates |
| method=gear, reltol 1e-3, KLU | runs to its end with every code floor(x) (x = 16k - 0.25 deck, 12.7 CPU-minutes), but the whole ramp at ss_cold took 26.3 CPU-minutes against 17.0 with trap (35,332 points against 26,405); rejected for CPU |
| trap with xmu=0.4 | every run converts with the codes of the table; taken |
| trap with xmu=0.45 (tt and ff_hot sample 1) | ff_hot sample 1 converts with every code floor(x) (126,959 iterations, 9.5 min), but tt took 207,511 iterations and 15.8 min, no cheaper than 0.4; not taken |
