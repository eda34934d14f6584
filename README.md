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

Every figure is on the schematic (no layout is drawn yet) and comes from the run named beside it.
`sim` is `signoff sim signoff/awasar.toml BENCH --corner CORNER`; "CI" is the `signoff run` of one
`.ci/run` on a clean clone of this circuit. The model does not exist yet. Open rows are listed, with
their reasons, in `signoff/pending`.

| Row | Limit | Result | Run |
|---|---|---|---|
| ramp_typical, worst code error at tt | 1.5 LSB | 0.25 LSB, met (every code floor(x)) | sim ramp, tt |
| ramp, two mismatch samples a corner | 1.5 LSB | 0.25 and 0.25 (tt), 0.25 and 0.25 (ss_cold), 0.75 and 0.25 LSB (ff_hot), met | CI |
| wake_time, release to first valid code | 2 us | 1.6643 to 1.6645 us over every sample, met | CI |
| active_power_analog at tt, 25 MS/s | 1.2 mW | 0.524 mW, met | sim ramp, tt |
| pd_current at tt, into vdd, vref and vcm | 1 uA | 0.188 uA, met | CI |
| offset_trimmed, sigma of 30 samples | 4 mV | 2.05 (tt), 2.02 (ss_cold), 2.65 mV (ff_hot), met | sim offset |
| offset_trimmed_mean (own row), mean of 30 samples | ±0.5 mV | −0.37 (tt), −0.07 (ss_cold), −0.24 mV (ff_hot), met | sim offset |
| offset_untrimmed, sigma (printed) | | 5.14 (tt), 3.93 (ss_cold), 7.44 mV (ff_hot) | sim offset |
| forward_bias | 0.4 V | 0.223 V at worst (ss_cold, 1.08 V, 0 C), met | CI |
| loop_stability | 45 deg | 47.2 deg at worst (ff_hot, 1.32 V, 0 C, 40 mV of trim), met | CI |
| bias_startup | 400 ns | 166.7 ns at worst (ss_cold, 1.08 V, 105 C), met | CI |
| latch_speed (own), strobe to done at 0.5 mV | 0.8 ns | 0.569 (tt), 0.781 (ss_cold), 0.497 ns (ff_hot), met | sim latch, and CI |
| latch_trip (own), trip point without mismatch | ±0.1 mV | 0.060 (tt), 0.075 (ss_cold), 0.025 mV (ff_hot), met | sim latch |
| late_decision (own row), bit cells with done withheld | 0 | 0 at every corner, met | sim bitcells |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0, met | sim logic |
| ready_window (own row), clocks from ready rising to ready falling | 1400 | 1400, met | sim logic |
| codes_after_window (own row), valid codes after the window | 0 | 0, met | sim logic |
| trim_drift at 105 C (stretch) | 1 mV | 0.34 mV at worst (ff_hot), met | CI |
| ramp_40msps (stretch) | 1.5 LSB | 0.75 LSB at worst (ss_cold), met | CI |
| model_sndr, model_agreement | | not built | |
| logic_bench, flow rows, active_power_logic | | not built | |

The step deck (`benches/step.sp`), which has no row, converts x = 128.25 at full speed and with a
64 ns clock and reads the DAC and the latch at each strobe. At ss_cold (sim step) both runs gave
code 128, and the top plates were within 0.012 LSB of their settled value at every strobe, the
first trial included. CPU times of every bench are in `doc/bench_times.md`, and `make crossings`
runs each block's shortest bench at the crossings of the ranges into `doc/crossings.md`.

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off. Until then its last line is SIGNOFF OPEN, and
`signoff/pending` lists what is still open. It also needs ngspice 45 with d_cosim, Verilator, Yosys
with read_slang, Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 PDK in `$PDK_ROOT`.

## Commands

Build the controller's co-simulation library and gate netlist, then run one wake and the 16-step ramp
at the typical corner, which prints every code (`--at fclk=2.5e8` keeps the 400 MHz stretch point out):

    make all && signoff sim signoff/awasar.toml ramp --corner tt --samples 0 --at fclk=2.5e8

Run the project's own tests (CI runs these after `signoff run`):

    python3 -m pytest -q tests

`.ci/run` builds everything from source, runs `signoff run` on every configuration in `signoff/`,
runs the tests and prints the open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one subcircuit a file: `comparator` (with its preamplifier, latch and trim loop), `cdac` (with its generated unit-capacitor array), `bias`, `clkgen`, and `adc`, the top level |
| `rtl/` | the controller and its co-simulation wrapper |
| `benches/` | ngspice decks, one for each transistor row |
| `tools/` | the ramp's measurement script, the converter of the controller's gate netlist to SPICE, the generator of the DAC array and the crossings runner |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | tests of the scripts, the Icarus reset bench and the planted faults in `tests/faults/` |
| `doc/` | datasheet, review table and notes on design failures |
