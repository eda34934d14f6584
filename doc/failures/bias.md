# Bias generator failures

The bias generator is a constant-gm reference with a K = 4 source-degenerated NMOS, an rhigh
resistor and a start-up device (XMNS3) that injects current from vbp into the NMOS gate until
the core is on. A weak PMOS pulls the start-up gate (sense) up, and XMNS1, driven by the core's
gate, pulls it down once the core conducts.

## Start-up device that did not let go

The bias bench used to judge only the time to settle within 2% of the mean of its own last
500 ns, so a start-up device that stays on passes at a higher current, and a generator stuck
at zero passes on noise. The bench now prints the start-up device's current over the core
branch's at the end of both releases (`startup_fraction`, row bias_startup_off, at most 1%) and
the two final unit currents (rows bias_current_min and bias_current_max, 5 to 35 uA).

The first run of the new figure found XMNS3 still carrying 6.5% of a branch at ss 1.32 V 0 C
(`signoff sim signoff/awasar.toml bias --corner ss_cold`, schematic). With the full supply
across it, the pull-up on sense was stronger than XMNS1 could overcome at the slow corner's
threshold, so sense stayed near the start-up device's threshold and the unit current came out
9.84 uA instead of 8.20 uA.

| Attempt | Worst start-up fraction | Worst start-up time | Result |
|---|---|---|---|
| XMNS1 1/0.5 um (first cut) | 6.5% at ss 1.32 V 0 C | 167 ns at ss 1.08 V 105 C | fails the new row |
| XMNS1 4/0.5 um | 1.1e-6 at ff 1.08 V 105 C | 230 ns at ss 1.08 V 0 C | the kick ends early and the start-up slows to within 26 ns of the 256 ns bias phase |
| XMNS1 2/0.5 um | 1.2e-6 at ff 1.08 V 105 C | 193 ns at ss 1.08 V 105 C | kept |

All figures are from `signoff sim signoff/awasar.toml bias --corner tt,ss_cold,ff_hot`
(schematic, all four supply and temperature points). The final unit current with the kept
device lies between 7.02 uA (ss 1.08 V 0 C) and 29.4 uA (ff 1.32 V 105 C).
