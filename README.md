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

RESULTS_TABLE

## Tools

The project needs the sign-off command `signoff`, which judges every row of the specification. Only a
run whose last line is SIGNOFF PASS is signed off. Until then its last line is SIGNOFF OPEN, and
`signoff/pending` lists what is still open. It also needs ngspice 45 with d_cosim, Verilator, Yosys
with read_slang, Icarus Verilog, Python 3 with pytest, and the IHP SG13G2 PDK in `$PDK_ROOT`.

## Commands

Build the controller's co-simulation library and gate netlist, then run a wake and the 16-step ramp at
the typical corner, which prints every code:

    make all && signoff sim signoff/awasar.toml ramp --corner tt --samples 0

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
