Design review of the awasar plan
================================

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it by hand. Their findings and the fix for each are below. The last column says which
test or run covers a finding, whether it has run yet, and what it showed. A run named there is a
``signoff sim`` or ``signoff run`` of ``signoff/awasar.toml``, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - A one-stage PMOS error amplifier cannot pull its output above its own common source, so the
       selected well drops to 0.7 to 0.9 V on every die and forces 30 to 60 mV of trim.
     - serious
     - One output stage per well, enabled by pol, swinging from the floor to within 10 mV of vdd.
       The other well is held at vdd by a PMOS.
     - trim bench, cases 0, ±1 and ±5 mV and the wrong-polarity case. STATUS_1
   * - 2
     - Nothing bounds the well from below, so a trim beyond the range forward-biases the
       source-to-well diode by 0.65 to 0.78 V.
     - serious
     - A floor at the pair's common source less 0.33 V, taken from a replica of that node.
     - trim bench at ±60 mV, row ``forward_bias``. STATUS_2
   * - 3
     - Finite error-amplifier gain leaves a residual of 4 to 14 mV against the original offset.
     - serious
     - DC gain of at least 60 dB at every corner, and a 0.5 mV finite-gain line in the offset budget.
     - loop bench prints ``erramp_gain_db``; trim residuals. STATUS_3
   * - 4
     - The rows could pass with the trim broken: corner runs have no mismatch, the wake time was
       only the RTL count, and the hold deck held an untrimmed well at vdd.
     - serious
     - Ramp and wake rows run two fixed-seed mismatch samples at every corner; the trim bench prints
       residuals at the hold instant; the hold bench trims 40 mV first.
     - row ``ramp`` with two samples at each corner; hold bench. STATUS_4
   * - 5
     - A slow ramp before the trim ends at one sign, so detect gives every die the same pol.
     - serious
     - The offset bench builds the controller with a long detect step, searches early in it, and
       holds the inputs equal for the last 16 detect clocks.
     - offset bench prints ``pol`` beside both trip points. STATUS_5
   * - 6
     - valid was a pulse on a changed code, so a first code of 0 or a steady input never raised it.
       Codes 0 and 255 were never run.
     - serious
     - valid pulses once on every load of the output register; the ramp includes x = 0.25 and 255.75.
     - ramp bench, first and last points. STATUS_6
   * - 7
     - At ss 1.08 V 0 C the CMOS gates passing 0.47 to 0.6 V conduct only near threshold.
     - serious
     - Switch sizes from DC sweeps at ss 1.08 V 0 C, PMOS bulks of the vref and sampling gates at
       vref, no series switch in the loop.
     - switches bench at ss_cold. STATUS_7
   * - 8
     - The DAC alone was held to 0.25 LSB in 1.1 ns, leaving 0.6 to 1.2 LSB at the strobe, and no
       ramp point sat near an early decision threshold.
     - serious
     - Bit cells take the decision straight from the comparator, which leaves at least 2.6 ns of
       settling; ramp points sit 0.25 LSB above multiples of 16 LSB.
     - ramp bench at every corner; step deck of DAC and comparator at ss_cold. STATUS_8
   * - 9
     - At ss_cold the averager stretches to about 146 ns, and 1 us of trim left 3% to 11% of the
       offset.
     - minor
     - 300 trim clocks, an unsettled-loop line of 0.5 mV, and a wake of 1.68 us.
     - trim bench at ss_cold; loop bench crossover. STATUS_9
   * - 10
     - CI needed about 190 CPU-minutes.
     - serious
     - A CPU budget for each bench, 180 CPU-minutes in all.
     - each bench timed once at ss_cold, ``doc/bench_times.md``. STATUS_10
   * - 11
     - The active power budget was about half the real figure.
     - serious
     - The SAR register moves into the bit cells, the controller gates its clocks, drivers are
       budgeted at 0.3 mW, about 0.7 mW in all.
     - ramp bench ``power_mw`` at tt; logic power from the flow. STATUS_11
   * - 12
     - With pd low while vdd ramps the controller is never reset.
     - minor
     - pd must be high while vdd ramps (a datasheet rule); the bias bench ramps vdd with pd high.
     - bias bench; Icarus reset test. STATUS_12
