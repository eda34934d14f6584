Design review of the awasar plan
================================

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it by hand. Their findings and the fix for each are below; findings 13 and 14 come from a
second reading of the plan, in which nothing was simulated. The last column says which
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
     - trim bench, cases 0, ±1 and ±5 mV and the wrong-polarity case.

       Run (sim trim, tt, at 1.08 and 1.32 V, 0 and 105 C): ±40 mV trims were held with the selected well 0.26 to 0.31 V below vdd and left residuals within ±1.24 mV; ±1 and ±5 mV left 0.17 to 0.92 mV; with no offset the loop over-trimmed by 0.78 to 1.40 mV (the first stage's gain, see ``doc/failures/comparator.md``). With pol wrong for a 5 mV offset, the selected well moved only 1.4 to 3.4 mV from vdd and the offset stayed (5.2 to 5.4 mV): the loop does not run away.
   * - 2
     - Nothing bounds the well from below, so a trim beyond the range forward-biases the
       source-to-well diode by 0.65 to 0.78 V.
     - serious
     - A floor at the pair's common source less 0.33 V, taken from a replica of that node.
     - trim bench at ±60 mV, row ``forward_bias``.

       Full run: the largest forward bias over every case was 0.166 V at tt, 0.134 V at ss_cold and 0.116 V at ff_hot (worst of 1.08 and 1.32 V, 0 and 105 C). Met.
   * - 3
     - Finite error-amplifier gain leaves a residual of 4 to 14 mV against the original offset.
     - serious
     - DC gain of at least 60 dB at every corner, and a 0.5 mV finite-gain line in the offset budget.
     - loop bench prints ``erramp_gain_db``; trim residuals.

       Full run: with 40 mV of trim the loop bench printed 59.6 to 63.9 dB at tt, 61.1 to 66.4 dB at ss_cold and 57.3 to 60.4 dB at ff_hot, so 60 dB was missed at ff_hot and at tt 105 C 1.08 V. With the self-cascoded mirror the loop bench gives 61.7 to 72.6 dB at 40 mV of trim at every point (sim loop); with 1 mV of trim the fine stage sits in triode near vdd and the figure is 5 to 18 dB (listed as ``erramp_gain_small_trim``). The ±1 and ±5 mV trims left 0.12 to 1.28 mV at every corner, and no offset was over-trimmed by 0.78 to 1.86 mV.
   * - 4
     - The rows could pass with the trim broken: corner runs have no mismatch, the wake time was
       only the RTL count, and the hold deck held an untrimmed well at vdd.
     - serious
     - Ramp and wake rows run two fixed-seed mismatch samples at every corner; the trim bench prints
       residuals at the hold instant; the hold bench trims 40 mV first.
     - row ``ramp`` with two samples at each corner; hold bench.

       Full run: two samples a corner ran. tt gave 0.75 and 0.25 LSB, ff_hot 0.75 and 0.25 LSB, ss_cold 128 and 129 LSB (open, listed; the cause is in ``doc/failures/integration.md``). The hold bench trims 40 mV before it holds.
   * - 5
     - A slow ramp before the trim ends at one sign, so detect gives every die the same pol.
     - serious
     - The offset bench builds the controller with a long detect step, searches early in it, and
       holds the inputs equal for the last 16 detect clocks.
     - offset bench prints ``pol`` beside both trip points.

       Full run: the bench prints ``pol`` beside the trip points. Of the samples that gave a value, 10 of 17 at tt and 12 of 25 at ff_hot had pol 0, and the rest pol 1; all 7 at ss_cold had pol 0, with untrimmed offsets of 2.0 to 9.5 mV (mean 6.6 mV), which points to a systematic offset at ss_cold that is not yet explained. The trimmed and untrimmed figures are voided by unresolved latch decisions and by runs that stop near balance (listed).
   * - 6
     - valid was a pulse on a changed code, so a first code of 0 or a steady input never raised it.
       Codes 0 and 255 were never run.
     - serious
     - valid pulses once on every load of the output register; the ramp includes x = 0.25 and 255.75.
     - ramp bench, first and last points.

       Run (sim ramp, tt): the first (x = 0.25) and last (x = 255.75) points gave codes 0 and 255 with valid high.
   * - 7
     - At ss 1.08 V 0 C the CMOS gates passing 0.47 to 0.6 V conduct only near threshold.
     - serious
     - Switch sizes from DC sweeps at ss 1.08 V 0 C, PMOS bulks of the vref and sampling gates at
       vref, no series switch in the loop.
     - switches bench at ss_cold.

       Run (sim switches, tt and ss_cold): sampling, reference and ground gates 124, 79 and 127 ohm at tt, and 833, 505 and 212 ohm at ss_cold at their worst point. The sampling gate at ss_cold is high; the model, which would show its cost in SNDR, is not built.
   * - 8
     - The DAC alone was held to 0.25 LSB in 1.1 ns, leaving 0.6 to 1.2 LSB at the strobe, and no
       ramp point sat near an early decision threshold.
     - serious
     - Bit cells take the decision straight from the comparator, which leaves at least 2.6 ns of
       settling; ramp points sit 0.25 LSB above multiples of 16 LSB.
     - ramp bench at every corner; step deck of DAC and comparator at ss_cold.

       Runs: the ramp at every corner (full run) and the step deck ``benches/step.sp`` at ss_cold (sim step, ss_cold), which converts x = 128.25 at 250 MHz and with a 64 ns clock. From the second trial on the top plates were within 0.4 LSB of their settled value at the strobe, but the first trial was 4.5 LSB short, and the latch took 1.4 to 1.8 ns to decide even on 119 to 455 mV, so three decisions were lost and the code was 139 against 128. With the present latch and tracking (findings 16 and 26) the step deck at ss_cold gives 128 at both speeds, and the nominal ramp at ss_cold 0.25 LSB (sim ramp, ss_cold).
   * - 9
     - At ss_cold the averager stretches to about 146 ns, and 1 us of trim left 3% to 11% of the
       offset.
     - minor
     - 300 trim clocks, an unsettled-loop line of 0.5 mV, and a wake of 1.68 us.
     - trim bench at ss_cold; loop bench crossover.

       Full run: at ss_cold the ±40 mV trims left 1.6 to 4.3 mV and the ±60 mV trims 2.3 to 18.1 mV at the hold instant, so the loop does not settle within 300 clocks there; the loop bench's crossover at ss_cold was 142 to 541 kHz. The present trim is under finding 15.
   * - 10
     - CI needed about 190 CPU-minutes.
     - serious
     - A CPU budget for each bench, 180 CPU-minutes in all.
     - each bench timed once at ss_cold, ``doc/bench_times.md``.

       Timed once, mostly from the full run's run folders: the whole run was about three times the 180 CPU-minute budget, the ramp alone about 40 CPU-minutes a run. The present figures are under finding 19.
   * - 11
     - The active power budget was about half the real figure.
     - serious
     - The SAR register moves into the bit cells, the controller gates its clocks, drivers are
       budgeted at 0.3 mW, about 0.7 mW in all.
     - ramp bench ``power_mw`` at tt; logic power from the flow.

       Run (sim ramp, tt): 0.438 mW for the transistors at 25 MS/s, within the 1.2 mW row. The logic's power needs the flow, not run yet (listed).
   * - 12
     - With pd low while vdd ramps the controller is never reset.
     - minor
     - pd must be high while vdd ramps (a datasheet rule); the bias bench ramps vdd with pd high.
     - bias bench; Icarus reset test.

       Runs: the bias bench ramps vdd with pd high (start-up 149 ns at tt, 166.7 ns at ss, 124.4 ns at ff, worst of four points each); the Icarus reset test (``logic_reset``) shows no unknown output after reset.
   * - 13
     - A decision that has not resolved when the pointer moves leaves the bit in its trial state and
       keeps the next bit from its trial, so the next strobe compares against the same level again and
       the code can be 64 LSB off with valid high.
     - serious
     - Each bit cell sets itself while the pointer is on it and it has not decided, and sets the next
       bit as soon as the bit above decides. A cell the pointer has left takes no decision, since
       done reaches a cell only as ``done AND strobe`` and the strobe ends before the pointer moves.
     - own row ``late_decision``: the bit-cell bench withholds done on bits 3 and 0 and counts cells
       that end other than these rules give.

       Run (sim bitcells): 0 wrong cells at tt and ff_hot. The full run's ss_cold point lost its operating point; with the deck's supplies rising from zero it read 0 at ss_cold (sim bitcells, ss_cold).
   * - 14
     - The trim lives on a capacitor and is never refreshed, yet ready stayed high until pd, so a
       user sampling for 100 us at 105 C could be 2 LSB off with every row met.
     - serious
     - A maximum sampling window: ready falls 2500 clocks (10 us) after it rose, conversions stop,
       and the macro must be woken again. The datasheet states the window; its length must come
       from the hold bench at the worst corner.
     - own rows ``ready_window`` and ``codes_after_window`` from the Icarus bench, which runs one
       wake 1000 clocks past the window; planted fault ``ready_after_window``.

       Run (sim logic): ``ready_window_clocks`` = 2500 and ``codes_after_window`` = 0; with the planted fault the window reads 3500 clocks, so the row fails as it should. The 10 us length rests on the stretch drift figure: the hold bench gives 3.03 mV of drift in 10 us at ff_hot, so the length is provisional (listed as ``sampling_window``).

Second review, after the first cut
----------------------------------

The plan was revised after the first cut's figures and read again by one reviewer who had only the
specification, the plan and the landed netlists. Findings 18 to 20 and 22 come from reading the
first cut's netlists and runs against the plan. The runs named below are on the schematic of the
present circuit unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 15
     - At ss_cold the loop time constant of 373 to 538 ns left 0.7 to 4.3 mV of a 40 mV trim after
       300 clocks, and slewing 0.3 V of well on 2 pF with 0.3 to 0.6 uA added to it.
     - serious
     - The trim runs in two phases. A coarse phase with the averagers bypassed pulls the well with
       a few uA, and a fine phase with the averagers in the loop ends it. The fine loads are 1.5
       units and the coarse loads 24, because at ff 105 C the fine transistor runs in moderate
       inversion and a 3-unit load left it almost no pull-down. 250 trim clocks, 64 bias clocks, a
       wake of 1.34 us.
     - trim bench at every supply and temperature point; ramp ``wake_us``.

       Runs (sim trim, schematic, 250 clocks): ±40 mV ends within 0.82 mV at all 12 points, worst at tt 1.08 V 105 C (third attempt, ``doc/failures/trim.md``), now held by the own row ``trim_residual``. The ramp at ss_cold with no mismatch gave a wake of 1.3445 us and every code floor(x) (sim ramp, schematic).
   * - 16
     - sample fell and strobe_en rose on the same edge, so the first trial had about 1 ns at
       ss_cold and was 4.5 LSB short at its strobe.
     - serious
     - Tracking ends on the falling edge in the middle of the second sample clock, so the MSB trial
       has a whole period. The controller's sample is the OR of a rising-edge and a falling-edge
       flop.
     - step deck at ss_cold, every strobe.

       Run (sim step, ss_cold): the top plates were within 0.012 LSB of their settled value at every strobe, the first included (-1.101 mV at full speed against -1.110 mV with a 64 ns clock), and the code was 128 at both speeds for x = 128.25.
   * - 17
     - With no offset the loop over-trimmed by 0.78 to 1.86 mV.
     - serious
     - Two terms were found. g1 jumped to the rail while the mirror charged at the trim start, and
       the output transistor shared the well's charge with its floating source (8 mV off the well);
       the well then sat against vdd with a first-stage gain of 21. g1 is now held low until the
       output stages start, the averagers follow the preamplifier from release, and the mirror is
       self-cascoded (gain about 46). That still left -1.52 mV when hot, because the selected well
       had to rest against vdd, where its output stage is in triode. The reference well now has its
       own copy of the output stages with their gates at da, so with no offset both wells sag alike
       and the loop settles at g1 = da. A small NMOS clears da when the amplifier stops, so that
       the reference copies turn off at the hold.
     - trim bench at 0 mV.

       Runs (sim trim, schematic, 250 clocks): within 0.03 mV at every point but ff 1.08 V 105 C, where it is -0.052 mV. Met.
   * - 18
     - Each DAC bit was one cap_cmim with m = k, so the MSB's mismatch was 11 times the kit's.
     - serious
     - Each bit is one instance with the area and the perimeter of its units, typed out by
       ``tools/cdac_array.py`` into ``cells/cdac_array.sp``. The kit's cmim is an area term plus a
       perimeter term with a mismatch of 1% um over the root of the area, so the instance has the
       capacitance of its units together and the spread of their sum. The first fix, every unit its
       own instance (512 in all), cost about 30% more CPU in every whole-macro deck.
     - ramp with mismatch samples; ``tests/test_cdac_array.py`` checks the committed file against
       the script and the area and perimeter of every bit.

       An ac analysis of the MSB instance and of 128 unit instances gave 1.009254 pF for both (tt).
       The first 700 ns of the ramp at tt took 203 CPU-seconds against 291 with the units
       (``doc/bench_times.md``).
   * - 19
     - A full run took about 510 CPU-minutes and 87 minutes on 8 cores.
     - serious
     - ``set xtrtol=7`` and KLU in the ramp deck, a DAC with half the devices, a shorter bias phase,
       an offset deck that finds its trip points by successive approximation.
     - every bench timed with signoff sim, ``doc/bench_times.md``; one whole CI on a clean clone.

       The options cut the ramp's time points by 41% and its CPU by 22% (hand runs of the first 600 ns at tt); a ramp takes 13.6 min at tt and 19.0 min at ss_cold, and an offset sample about 0.6 min instead of 1. One ``.ci/run`` on a clean clone took 38 minutes on 8 cores, and its signoff runs add up to about 245 CPU-minutes against 200. Open, listed as ``cpu_budget``.
   * - 20
     - The sampling gate was 833 ohm at ss_cold, a time constant of about 1.9 ns.
     - serious
     - Sampling gates of 0.6 um NMOS and 0.6 um PMOS a unit, top-plate switches of 60 um.
     - switches deck ``sampling_tau_ns``.

       Runs (sim switches): 0.434 ns at tt, 0.897 ns at ss_cold (worst at 0.55 V) and 0.355 ns at ff_hot, within 0.95 ns. The 0.6 ns of the 400 MHz stretch is missed (listed as ``stretch_sampling``).
   * - 21
     - The hold drift allowed a window of only about 400 clocks within 0.5 mV at ff_hot, while
       ready stayed high for 2500.
     - minor
     - The hold leaks through stacked off devices onto 4 pF, and the controller's window is 1400
       clocks, from the hold bench at ff_hot.
     - hold deck at 105 C, converting for 400 clocks; own row ``ready_window``.

       Runs (sim hold, 105 C, schematic, with the reference-well stage): 1393 clocks within 0.5 mV at ff_hot, extrapolated from 400 converting clocks, and a drift of 0.457 mV in 10 us. A hand run of the same deck converting for 1400 clocks moved the held offset by 0.291 mV. The bench's own extrapolation is still 7 clocks short, listed as ``hold_window``.
   * - 22
     - vcm drew 0.34 uA in power-down, unexplained.
     - minor
     - The top plates floated in power-down and were kicked to -0.25 V at power-up; they now sit at
       vcm. The figure counts vdd, vref and vcm together.
     - pd deck.

       Run (sim pd, tt): 0.171 uA from vdd, 0.003 uA from vref and 0.001 uA from vcm, 0.175 uA in all.
   * - 23
     - At 400 MHz the wake counts give a short bias phase and 8% of a full trim left at ss_cold.
     - minor
     - The stretch row shows it. A mode that scales the wake counts to the clock comes after the
       specification is built.
     - ``ramp_40msps``.

       CI run on a clean clone: 0.75 LSB at worst (ss_cold), within the stretch row's 1.5 LSB. At 400 MHz the 64 bias clocks last 160 ns, less than the bias bench's worst start-up of 166.7 ns (ss, 1.08 V, 105 C), and the stretch ramp still passed at its three corners; not looked at further.
   * - 24
     - Decks that use the comparator alone must join each well to its hold node.
     - minor
     - The comparator has separate well and hold ports, joined in ``adc.sp`` and in every deck. The
       loop deck breaks the loop there with its Tian probe.
     - offset, trim, hold, latch and loop decks.

       The comparator is drawn with the same ports, and ``signoff/comparator.toml`` breaks the extracted loop at them. The loop deck now pins the selected hold node and sweeps the pin to the point where it carries no current. On the extracted core it meets its row at every point, but three operating points are reached only through ngspice's transient fallback, and on the schematic some cases at 0 C find none. Listed as ``loop_operating_point``.
   * - 25
     - Conversions moved the held well, which the hold bench never saw.
     - minor
     - The hold bench converts for 400 clocks at 250 MHz while it holds.
     - hold deck at ff_hot.

       Run (sim hold, ff_hot 105 C): the offset changed by 0.14 mV over the 400 converting clocks, while the held well moved about 1 mV over 10 us; most of the change while converting is not the held well, which is not explained yet (``hold_window``).
   * - 26
     - At ss_cold every first-cut offset sample that resolved had pol 0, with a trimmed mean of
       +4.4 mV.
     - serious
     - The likely cause was the first latch's SR latch and done gate, which loaded its two sides
       differently depending on the stored decision. The new latch buffers both sides with equal
       loads and mirrors everything after them on a dummy. Own rows ``latch_trip`` (±0.1 mV with
       no mismatch) and ``offset_trimmed_mean`` (±0.5 mV over 30 samples).
     - latch deck; offset deck, 30 samples a corner.

       Runs (sim latch): trip point 0.060, 0.075 and 0.025 mV at tt, ss_cold and ff_hot. Runs (sim offset, 30 samples a corner): trimmed mean -0.37, -0.07 and -0.24 mV, trimmed sigma 2.05, 2.02 and 2.65 mV, untrimmed sigma 5.14, 3.93 and 7.44 mV; pol was 1 in 19, 19 and 21 of the 30 samples.
   * - 27
     - The first code after every wake is decided while vbp recovers from the trim amplifier's
       supply switch.
     - serious
     - The ramp's first conversion is now x = 128.25, converted again as the ninth point, and the
       ramp prints vbp at the first strobe against its value in the last trim clock (own rows
       ``first_strobe_bias``, ±1 mV, and ``first_code_repeat``, 0). The offset deck's search starts
       10 ns after ready. Switches that open at the hold and lift the sources' gates to vdd were
       drawn, but with the floor clamp's devices the channel router found no column for them, so
       the cell is unchanged.
     - ramp deck, both samples at each corner; offset deck.

       CI of 942277e (extracted): vbp 54 to 89 mV low at the first strobe in the mismatch
       samples, whose first codes all equal their repeats; at ff_hot without mismatch the first
       code came out 127 against 128 (own row ``first_code_repeat_nominal``, from the agreement
       bench's ramp). The drawn switches gave +2.49 mV at ss_cold (sim ramp,
       ``doc/failures/comparator.md``). Listed as ``awasar:spec:first_strobe_bias`` and
       ``awasar:spec:first_code_repeat_nominal``.
   * - 28
     - forward_bias never reaches the floor clamp.
     - serious
     - The trim deck adds ±150 and ±300 mV and the wrong polarity at 300 mV, kept out of the
       residual rows, and prints the smallest well less the floor (own row ``floor_reached``). The
       floor is now a divider from the replica common source, and every pull-down of a well passes
       a series PMOS that chokes at the floor (``doc/failures/floor_clamp.md``).
     - trim deck at every corner and supply and temperature point.

       Runs (sim trim, and CI of 942277e, extracted): the first clamp let 0.465 V through at ss 1.08 V 0 C with the
       well 0.123 V below the floor; the new one holds the forward bias to 0.357 V at worst (ff
       1.32 V 0 C), with the well within 0.032 V of the floor.
   * - 29
     - loop_stability covers the fine phase only.
     - serious
     - The loop bench adds the coarse phase at ±40 mV with the fine timer held off (1 ohm on its
       ramp, a test condition) and the other well pinned at vdd (own row
       ``coarse_loop_stability``, 45 degrees, in both configurations). XCL (0.15/15 um from g1 to da,
       on in the coarse phase only) damps it, and the fine timer's capacitor went to 1.2 pF
       (``doc/failures/coarse_loop.md``).
     - loop bench at its 12 points in both configurations.

       Runs (sim loop, extracted): the first cell gave 12 to 26 degrees; now 59.98 degrees at
       worst in the coarse phase and 50.25 degrees in the fine one, 48 of 48 cases, and
       trim_residual is met at all 12 points (0.647 mV at worst, ss 1.32 V 0 C).
   * - 30
     - late_decision cannot see the race that it was written for.
     - serious
     - The bit-cell deck takes the DAC's strobe from the clock generator and the pointers from kit
       flops on clk_core, and a second run raises done on bit 3 50 ps before its strobe ends. It
       prints the margin from dv falling to the next pointer rising (own row ``pointer_margin``).
     - bit-cell deck at three corners.

       Runs (sim bitcells, schematic): code 157 in both runs and no late error at every corner;
       margin 0.177, 0.299 and 0.113 ns at tt, ss_cold and ff_hot.
   * - 31
     - bias_startup accepts any steady current.
     - minor
     - The bias deck prints the start-up device's current over a branch's at the end and the two
       final unit currents (own rows ``bias_startup_off``, 1%, and ``bias_current_min`` and
       ``bias_current_max``, 5 to 35 uA). XMNS1 is now 2/0.5 um (``doc/failures/bias.md``).
     - bias deck at every point.

       Runs (sim bias, schematic): the first cut's start-up device kept 6.5% of a branch at ss
       1.32 V 0 C; now 1.2e-6 at worst, start-up 193 ns at worst, unit current 7.02 to 29.4 uA.
   * - 32
     - The controller's load is missing from every deck, and the comp_b race has no measured
       margin.
     - minor
     - Pin and route estimates were written into a copy of ``adc.sp``, with the comp load mirrored
       on the latch's dummy, and the step deck prints comp_b against dv. Not taken, see the run.
     - step deck at ss_cold and ff_hot.

       Hand run (step deck at ss_cold on that copy, stopped after its first conversion): comp_b
       fell 0.18 ns after dv rose, so the race is lost with those loads. Listed as
       ``controller_pins``; comp needs a buffer toward the controller or a stronger comp_b
       inverter first.
   * - 33
     - A moving input reaches the top plates through the wake.
     - minor
     - Not built yet.
     - none yet. Listed as ``moving_input_wake``.
   * - 34
     - The failure notes had grown into lab notebooks, and the layout script is a general router.
     - minor
     - The trim, layout, latch and offset notes are cut to the failing case, cause, fix and one
       table row an attempt (the trim note from 573 to about 70 lines). The layout script is
       still the channel router and is listed as ``layout``.
     - reading.

       The notes were cut by reading each one whole. All notes in ``doc/failures`` hold 720
       lines.
   * - 35
     - The ramp at ff_hot stops with "timestep too small".
     - serious
     - Trapezoidal integration rang from point to point on the stiff clock nodes after each
       clk_core edge. The ramp deck now damps it with ``xmu=0.4``. The agreement bench runs the
       same deck at ff_hot without mismatch, and own row ``ramp_ff_hot_nominal`` judges its codes.
     - ramp at ff_hot, both samples and no mismatch.

       Hand runs (``doc/failures/integration.md``, extracted): sample 1 at ff_hot converts with
       every code floor(x), and the no-mismatch run at ff_hot, which gave codes one below floor(x)
       with plain trap, now gives floor(x); the four runs that both settings finish took 5% more
       CPU with damping. CI of 942277e: all ten ramps and the three agreement ramps ran to their
       end, 0.25 LSB in every mismatch sample and wake 1.3443 to 1.3446 us.
   * - 36
     - CI took 203 CPU-minutes before the model, agreement and flow benches.
     - serious
     - Each DAC bit is one capacitor with the area and perimeter of its units (row 18), and the
       polarity and sampling-gate faults are judged on one-run rows of their own
       (``trim_direction_typical``, ``model_sndr_ss_cold``), where the polarity fault reran twelve
       trims.
     - ``.ci/run`` on a clean clone, timed (``doc/bench_times.md``).

       The clean-clone CI of 942277e took 275 CPU-minutes and 39.5 minutes on 8 cores, over the
       bound; the DAC change took 30% off the first 700 ns of the ramp at tt, and the review's
       repairs added about as much as the levers saved. Listed as ``cpu_budget``.
