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
`sim` is `signoff sim signoff/awasar.toml BENCH --corner CORNER`; "full run" is one `signoff run
signoff/awasar.toml` on this machine. The model does not exist yet. Open rows are listed, with their
reasons, in `signoff/pending`.

| Row | Limit | Result | Run |
|---|---|---|---|
| ramp_typical, worst code error at tt | 1.5 LSB | 0.25 LSB, met (every code floor(x)) | full run, and sim ramp, tt |
| ramp, two mismatch samples a corner | 1.5 LSB | tt 0.75 and 0.25, ff_hot 0.75 and 0.25, ss_cold 128 and 129 LSB: open | full run |
| wake_time, release to first valid code | 2 us | 1.688 us (tt, ff_hot), 1.689 us (ss_cold), met | full run |
| active_power_analog at tt, 25 MS/s | 1.2 mW | 0.438 mW, met | full run |
| pd_current at tt | 1 uA | 0.171 uA, met (vcm draws 0.34 uA more) | sim pd, tt |
| offset_trimmed, sigma of 30 samples | 4 mV | no figure: unresolved latch decisions near the trip point in 10, 19 and 1 samples at tt, ss_cold and ff_hot, and 3, 4 and 4 runs stopped near balance; the samples that gave a value show 2.87, 2.97 and 3.06 mV | full run |
| offset_untrimmed, sigma (printed) | | no figure, as above; the samples that gave a value show 5.16, 2.44 and 6.98 mV | full run |
| forward_bias | 0.4 V | 0.166 V (tt), 0.134 V (ss_cold), 0.116 V (ff_hot), met | full run |
| loop_stability | 45 deg | 55.1 deg (tt), 57.0 deg (ss_cold), 53.0 deg (ff_hot), met | full run |
| bias_startup | 400 ns | 149 ns (tt), 167 ns (ss_cold), 124 ns (ff_hot), met | full run |
| late_decision (own row), bit cells with done withheld | 0 | 0 at every corner, met | full run at tt and ff_hot, sim bitcells at ss_cold |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0, met | full run |
| ready_window (own row), clocks from ready rising to ready falling | 2500 | 2500, met | full run |
| codes_after_window (own row), valid codes after the window | 0 | 0, met | full run |
| trim_drift at 105 C (stretch) | 1 mV | 0.73 mV (tt), 0.10 mV (ss_cold), 3.03 mV (ff_hot) | full run |
| ramp_40msps (stretch) | 1.5 LSB | 128 LSB (tt), 255 LSB (ss_cold), 1.25 LSB (ff_hot) | full run |
| model_sndr, model_agreement | | not built | |
| logic_bench, flow rows, active_power_logic | | not built | |

The step deck (`benches/step.sp`), which has no row, converts one input at full speed and with a slow
clock and reads the DAC and the latch at each strobe. At ss_cold (sim step) the latch took 1.4 to
1.8 ns to decide even on large inputs, which is why the ss_cold ramp misses
(`doc/failures/integration.md`). CPU times of every bench are in `doc/bench_times.md`.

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
| `cells/` | one subcircuit a file: `comparator`, `cdac`, `bias`, `clkgen`, and `adc`, the top level |
| `rtl/` | the controller and its co-simulation wrapper |
| `benches/` | ngspice decks, one for each transistor row |
| `tools/` | measurement scripts that turn a deck's table into figures |
| `signoff/` | the configuration, the copied limits and the pending list |
| `tests/` | tests of the scripts, `tests/cases/` and `tests/faults/` |
| `doc/` | datasheet, review table and notes on design failures |
