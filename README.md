# awasar

awasar is an 8-bit, 25 MS/s differential SAR ADC hard macro for IHP SG13G2 at 1.2 V, built for a
processor's on-die droop and telemetry monitor. The macro is power-gated between sampling windows,
so it must convert correctly within 2 us of release without any stored offset table. Every wake, its
comparator trims its own offset: an analog loop pulls down the n-well of the weaker device of the PMOS
input pair until the preamplifier outputs balance, and the well voltage is then held on a capacitor.

The circuits are hand-written SPICE on the PDK's sg13_lv devices, cap_cmim and rhigh. The controller is
SystemVerilog and runs inside ngspice through d_cosim and Verilator.

## Block diagram

```
 vinp ─100Ω─┐  cdac: P and N cmim arrays (2 pF a side),       comparator
 vinn ─100Ω─┤  bottom-plate sampling gates, top-plate     ┌─ preamp ─ isolation ─ latch ─ SR ─► comp, done
 vref ──10Ω─┤  switches to vcm, 8 bit cells  ──topn/topp──┤      │ outp/outn
 vcm ───10Ω─┘         ▲ comp, done, ptr                   └─ rhigh averagers ─ error amp ─ well stages ─► wellp, welln
                      │                                                                  (floor clamp, hold caps)
 clk ─50Ω─► clkgen ─► clk_core, strobe, sample_e, sample_l
 pd ──────► clkgen, bias, controller          bias (constant-gm) ─► vbp, vbn
 controller (rtl/sar_ctrl.sv): wake sequence, pol, pointer, output register ─► data[7:0], valid, ready
```

## Results

The comparator is drawn (`make layout`) and every awasar row simulates it as extracted from its
layout, with the other blocks as schematics. "CI" is the `signoff run` of one `.ci/run` on a clean
clone of 942277e, whose circuits, decks and rows are the present ones. Open rows are listed, with
their reasons, in `signoff/pending`.

| Row | Limit | Result | View | Run |
|---|---|---|---|---|
| ramp_typical, worst code error at tt | 1.5 LSB | 0.25 LSB, met | extracted | CI |
| ramp, two mismatch samples a corner | 1.5 LSB | 0.25 LSB in all six runs, met | extracted | CI |
| wake_time, release to first valid code | 2 us | 1.3443 to 1.3446 us, met | extracted | CI |
| first_strobe_bias (own row), vbp at the first strobe after ready | ±1 mV | -54 to -89 mV, missed | extracted | CI |
| first_code_repeat, first_code_repeat_nominal (own rows) | 0 | 0 in every mismatch sample; -1 at ff_hot without mismatch, missed | extracted | CI |
| ramp_ff_hot_nominal (own row), the agreement bench's ramp | 1.5 LSB | 0.75 LSB (the first code), met | extracted | CI |
| active_power_analog at tt, 25 MS/s | 1.2 mW | 0.614 mW, met | extracted | CI |
| pd_current at tt, into vdd, vref and vcm | 1 uA | 0.205 uA, met | extracted | CI |
| offset_trimmed, sigma of 30 samples | 4 mV | 1.58 to 1.65 mV, met (untrimmed 4.08 to 5.74 mV) | extracted | CI |
| offset_trimmed_mean (own row) | ±0.5 mV | -0.070 mV at tt, met | extracted | CI |
| forward_bias, trims within and beyond the range | 0.4 V | 0.357 V at worst, met | extracted | CI |
| floor_reached (own row), well less floor | ±0.1 V | -0.032 to +0.028 V, met | extracted | CI |
| loop_stability, both configurations | 45 deg | 50.2 deg at worst, 48 of 48 cases, met | extracted | CI |
| coarse_loop_stability (own row) | 45 deg | 60.0 deg at worst, met | extracted | CI |
| trim_gain_residual (own row), offset/(1 + T) | 0.5 mV | 0.131 mV at worst, met | extracted | CI |
| trim_residual (own row), ±40 mV at the hold instant | 1 mV | 0.647 mV at worst, met | extracted | CI |
| trim_direction, trim_direction_typical (own rows) | 0.5 | 0.129 and 0.079, met | extracted | CI |
| bias_startup | 400 ns | 193 ns at worst, met | schematic | CI |
| bias_startup_off, bias_current_min, bias_current_max (own rows) | 1%, 5 to 35 uA | 1.2e-6, 7.02 to 29.4 uA, met | schematic | CI |
| latch_speed (own row), 0.5 mV | 0.8 ns | 0.665 ns at ff_hot; 0.837 ns at tt and 1.548 ns at ss_cold, missed | extracted | CI |
| latch_trip, latch_decisions (own rows) | ±0.1 mV, 0 | +0.175 to +0.20 mV and 4 wrong decisions at each corner, missed | extracted | CI |
| latch_undefined, latch_reset (own rows) | 0, 0 | 0 and 0, met | extracted | CI |
| preamp_settling (own row) | 0.2 ns | 0.166 ns at ff_hot; 0.227 ns at tt and 0.297 ns at ss_cold, missed | extracted | CI |
| late_decision, pointer_margin (own rows) | 0, 0 ns | 0, and 0.113 ns at worst, met | schematic | CI |
| logic_bench, logic_reset, ready_window, codes_after_window | 0, 0, 1400, 0 | met | RTL | CI |
| flow_violations, flow_setup_slack (slow), flow_hold_slack (fast) | 0, 0 ns, 0 ns | 0, 0.4935 ns, 0.0755 ns, met | routed | CI |
| active_power_logic, 25 MS/s at typical | 1.2 mW | 0.458 mW, met | routed, gate-level activity | CI |
| active_power_mw (goal), analog plus logic | 1.2 mW | 1.072 mW, met | extracted and routed | CI |
| model_sndr, model_sndr_ss_cold (own row) | 46 dB | 47.87 dB at ss_cold, 49.62 dB at best, met | model, from block simulations on the extracted core | CI |
| model_agreement, ramp, model against transistors | 1 LSB | 1 LSB at ff_hot (the first code), met | model and extracted | CI |
| comparator DRC, LVS, lu_b, wide_metal_spacing | | no violation, met | drawn | CI of `signoff/comparator.toml` (SIGNOFF PASS) |
| trim_drift at 105 C (stretch) | 1 mV | 0.424 mV at worst, met | extracted | CI |
| ramp_40msps (stretch) | 1.5 LSB | 0.25 LSB at tt, 0.75 LSB at ff_hot, 6.25 LSB at ss_cold | extracted | CI |

The model's SNDR at ss_cold was 44.87 dB with the first cut's sampling gates, whose resistance
near 0.55 V distorted the sine (`doc/failures/model.md`). The gates are now twice as wide, which
the ramp at ss_cold took without a change of code (0.25 LSB). With damped trapezoidal
integration in the ramp deck (`doc/failures/integration.md`) the ramp at ff_hot without mismatch
gives floor(x) at every point of the 16-step ramp, but its first code after the wake is one low,
which is the 1 LSB of the agreement there.

The planted polarity fault is judged on trim_direction_typical (own row), the largest residual
over injected offset in the trim bench's trims of 5 to 60 mV at tt, 1.2 V and 27 C, at most 0.5.
It reruns one trim run, where trim_direction would rerun twelve. With the fault planted, the trim
bench gave 4.85 there, and 2.2 to 1442 at the four supply and temperature points of tt
(`signoff sim signoff/awasar.toml trim --corner tt` on a patched copy of the ten-case deck, extracted; the CI's fault run fails the row with the fifteen-case deck). The loop
bench was not kept as its judge, because with the fault some of its operating points fail outright,
and a ramp at tt with the fault still gave 1.25 LSB. The sampling-gate fault is judged on
model_sndr_ss_cold, the model's SNDR at the slow corner alone, for the same reason.

The step deck (`benches/step.sp`), which has no row, converts x = 128.25 at full speed and with a
64 ns clock and reads the DAC and the latch at each strobe. At ss_cold (sim step) both runs gave
code 128, and the top plates were within 0.012 LSB of their settled value at every strobe, the
first trial included. CPU times of every bench are in `doc/bench_times.md`, and `make crossings`
runs each block's shortest bench at the crossings of the ranges into `doc/crossings.md`.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off. Until then its last line is SIGNOFF OPEN, and
`signoff/pending` lists what is still open. It also needs ngspice 45 with d_cosim, Verilator, Yosys
with read_slang, Icarus Verilog, Magic, netgen, OpenROAD with the OpenROAD flow scripts in
`$FLOW_HOME`, Python 3 with numpy, pytest and the klayout module, and the IHP SG13G2 PDK in
`$PDK_ROOT`. The plots in `doc/` are drawn with matplotlib, which CI does not need.

## Commands

Build the controller's co-simulation library and gate netlist, then run one wake, a first code at
mid-scale and the 16-step ramp at the typical corner, which prints every code (`--at fclk=2.5e8` keeps the 400 MHz stretch point out):

    make all && signoff sim signoff/awasar.toml ramp --corner tt --samples 0 --at fclk=2.5e8

Run the model at one corner. Its bench first simulates the blocks that give it its parameters (unit
capacitor, sampling gates, comparator noise, settling at the first strobe and the trim's residual),
then prints SNDR, ENOB, SFDR, DNL and INL. The agreement bench adds the ramp deck and compares codes:

    signoff sim signoff/awasar.toml model --corner ss_cold
    signoff sim signoff/awasar.toml agreement --corner tt
    python3 -m model tests/cases/model_typical.json

Run the controller's bench and the OpenROAD flow (about 2 CPU-minutes):

    make logic-test
    make flow

Draw the datasheet's plots from a `signoff run` (or point them at `signoff sim` folders):

    python3 tools/plots.py

Run the project's own tests (CI runs these after `signoff run`):

    python3 -m pytest -q tests

`.ci/run` builds everything from source, runs `signoff run` on every configuration in `signoff/`,
runs the tests and prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: `comparator` (with its preamplifier, latch and trim loop), `cdac` (with its generated unit-capacitor array), `bias`, `clkgen`, and `adc`, the top level |
| `rtl/` | the controller and its co-simulation wrapper |
| `model/` | the Python model of a conversion, its block decks and the model and agreement benches |
| `flow/` | the OpenROAD flow set-up of the controller, its activity bench and the script that reads its figures |
| `benches/` | ngspice decks, one for each transistor row |
| `layout/` | the Magic script that draws the comparator core, and the GDS post-processing |
| `tools/` | the layout rule script (LU.b and wide-metal spacing), the ramp's measurement script, the converter of the controller's gate netlist to SPICE, the generator of the DAC array, the crossings runner and the datasheet's plots |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | tests of the scripts and the model, the controller's Icarus reset test and self-checking bench, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, review table and notes on design failures |
