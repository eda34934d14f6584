# Comparator design failures

These are the problems we hit while bringing up the comparator and its body-trim loop, with the fix for each, or the state it was left in.

## Degenerated error amplifier over-trimmed small offsets

The first error amplifier had a source-degenerated first stage with a gain near 10, chosen to keep the loop crossover low. With no offset and pol = 1, the loop still pulled wellp 26 mV below vdd and left 3.5 mV of residual (scratch DC run at tt). Near vdd the load transistor of the output stage is in triode, so the output stage has almost no gain there, and the residual is the gate shift it needs divided by the first-stage gain and the preamplifier gain. The first stage is now a plain pair with a mirror load. The output transistors run at tens of nA, which keeps the crossover down without degeneration.

## Output stage unbalanced at zero error

With the load bias taken from a fixed NMOS sink on vbn, the output transistor at g1 = da carried more than the load, so every trim started from a pull-down and ended over-trimmed. The load bias now comes from a diode fed by a copy of the output transistor with its gate on da, and each load is twice that diode. With no error, the well therefore rests at vdd.

## Low first-stage gain from the NMOS mirror

The first stage gives only about 21 (26 dB), even with the mirror at w = 8 um and l = 4 um, because the mirror's output conductance at 5 uA is about 2 uS in the models. This still leaves the zero-offset case 0.9 mV over-trimmed at tt (trim bench, 1.2 V, 27 C). A cascode on the mirror would fix it, but it would also move the first-stage pole down towards the loop crossover, so the output current would have to drop with it. This is still open.

## Latch does not resolve 0.5 mV within the strobe

The PMOS-input latch sees its inputs at about 0.3 V, so the input pair has a large overdrive and almost no gain while it integrates. The outputs then rise together to about 0.45 V, where both cross-coupled pairs are near threshold, and regeneration is slow. In a scratch run at tt with 0.5 mV at the input, done rose 1.6 ns after the strobe for one sign and only in the next strobe for the other. At ss 1.08 V 0 C it did not resolve within the first strobe for either sign. Sizing changes to the tail, the input pair and the cross-coupled pairs did not help, and a smaller tail made it worse. The latch was replaced by a two-stage latch, whose own notes are in `latch.md`.

## Floating well in a scratch deck

A scratch latch deck that started with pd low gave the same decision for both signs of a 0.5 mV input. The selected well was not held at vdd, so its operating point came from leakage and not from the power-down state. The deck also strobed before the bias had started. Benches must start with pd high and strobe only after the 400 ns bias phase, as the wake sequence does.

## No crossover at small trim, fast and hot

At ff_hot and 105 C the loop gain with 1 mV of offset stays below 1 at every frequency (-1.0 dB at DC at 1.08 V), because the output stage is in triode near vdd. The phase-margin measure then found nothing and voided the loop run. The loop bench now measures the margin only where the loop gain exceeds 1 at DC, and otherwise it says that there is no crossover.

## Hold drift at ff_hot

After a 40 mV trim, the held well rose 20 mV in 10 us at ff_hot and 105 C, which is 3.0 mV at the input (hold bench). This misses the 1 mV drift target, which is a stretch goal. At tt and ss_cold, both at 105 C, the drift was 0.73 mV and 0.10 mV. The leakage onto the 2 pF hold capacitor comes from the off load and hold transistors at vdd. It is still open. Longer off devices or a larger hold capacitor are the candidates.

## Trim beyond the range at ss_cold

At ss_cold the 60 mV cases ended 8 to 11 mV off at 1.08 V and 0 C. At the ss 105 C crossings they ended up to 18 mV off. The 40 mV cases at 1.32 V ended 4 to 5 mV off. The forward bias stayed under 0.16 V, so the floor clamp was never reached. The loop had not settled within the 1.2 us trim window, and this is still open.

## Selected well released before the trim

With the supplies rising from zero and pd high, the 2 pF hold capacitors had charged only to about 0.5 V when pd fell 30 ns later (offset bench, tt). The pd pull-ups then let go of the well that pol selects, so that well sat at 0.52 V through bias and detect. Its input device was forward-biased by 0.26 V and the preamplifier outputs stood 335 mV apart at equal inputs, so every detect decision was 1. The selected well is now held at vdd until trim_drive first rises, by a latch that pd clears. The bias phase gives the pull-ups 400 ns to finish charging.

## vbp pulled down at the first code after a wake

The trim amplifier's current sources (XT, XRT, XDL1, XFL1 and XFS) had their gates on vbp, which also sets the preamplifier's tail (XMT), and they were turned off by opening their supply switch XSB1. When trim_amp fell one clock before ready, vdde collapsed and the sources' channel charge, about a third of the gate area on vbp, was taken out of vbp. The first code after ready was therefore decided with the tail current off its value. We moved the ramp's first conversion to x = 128.25, which can fail both ways, and converted the same input again as the ninth point. With no mismatch at ss_cold, vbp was 41.2 mV low at the first strobe, 9.7 ns after ready, against its value in the last trim clock, and it took about 80 ns to come back within 1 mV. Both conversions of x = 128.25 still gave 128, because with no mismatch the pair stays balanced whatever its tail current. For the same reason the offset deck gave the same trimmed offset at every corner with no mismatch whether its search started 10 ns or 40 ns after ready.

The fix we drew takes vbp to the sources through a switch. XSH1 joins their gates (vbpt) to vbp until the trim starts, and XSH2 until the hold starts, so vbpt is vbp through the whole trim. XSH2 opens with trim_drive, one clock before the amplifier stops. When trim_amp falls, XPU1 and XPU2 lift vbpt to vdd and XSB2 keeps vdde at vdd until power-down, so the sources stop through their gates and their charge never reaches vbp. Before the trim the sources still lose their supply instead. The drawn wiring then decided what was left, because trim nets that switch at the hold run beside vbp. The layout script now keeps 2.4 um between vbp's column and any other.

| Attempt | vbp at the first strobe after ready | Run | Result |
|---|---|---|---|
| sources on vbp, switched at their supply | -41.2 mV at ss_cold | `signoff sim signoff/awasar.toml ramp --corner ss_cold --samples 0`, extracted | the failure |
| sources on a diode leg of their own (vbpt, one PMOS unit fed by one NMOS unit on vbn, 0.2 pF) | -0.29 mV at ss_cold and -0.45 mV at tt, the 17 codes unchanged | the same ramp at ss_cold and tt, extracted | rejected: vbpt sat 6.5 mV above vbp at ss_cold, so the sources ran about 8% low, the fine phase of a 0 mV trim no longer started within the trim (it starts 986 ns into the 1000 ns trim on vbp), the 40 mV trim at ss 1.08 V 0 C left 1.23 mV against 0.61 mV, and the -1 mV case at ss 1.08 V 105 C stopped with "timestep too small" (`signoff sim signoff/awasar.toml trim --corner ss_cold`) |
| one switch from vbp, opened with trim_amp, vbpt left floating | -8 mV about 40 ns after ready at ss_cold | copy of the trim deck with vbp probed, 0 mV offset, schematic | rejected: the falling vdde pulled vbpt to -0.44 V, which turned the switch on backwards and forward-biased its junction |
| the same with the supply kept on and vbpt lifted to vdd when trim_amp falls | -0.95 mV in the hold | the same copy | rejected: the drains that eab clears kicked vbp before the switch had opened |
| switch opened at the hold, vbpt lifted when trim_amp falls | -0.11 mV at ss_cold, -0.03 mV at tt and -0.09 mV at ff_hot, 10 ns after ready | the same copy, schematic | trim residuals within 0.47 mV of the first design's, case by case, at the four ss_cold points (`signoff sim signoff/awasar.toml trim --corner ss_cold`) |
| the same, drawn | -4.90 mV at ss_cold and -5.12 mV at tt | `signoff sim signoff/awasar.toml ramp --corner ss_cold --samples 0` and `--corner tt`, extracted | the cleared timer ramp coupled 2.3 fF into vbp's column |
| the timer ramp kept charged until power-down, g1 clamped by an extra NMOS on eab, vbp's column 2.4 um from any other | -1.30 mV at ss_cold and -1.44 mV at tt, the 17 codes unchanged | the same ramps, extracted | rejected: the large trims ended about 1 mV further over (1.58 mV at ss 1.08 V 0 C against 0.71 mV), because the ramp's step at the hold no longer reached the wells (`signoff sim signoff/awasar.toml trim --corner ss_cold`) |
| vbp's column 2.4 um from any other, ramp cleared as before (kept) | +2.49 mV at ss_cold, the 17 codes unchanged | `signoff sim signoff/awasar.toml ramp --corner ss_cold --samples 0`, extracted | vbp now runs beside eab (1.8 fF); trim residuals within 1.04 mV of the first design's case by case, and the same points in and out of row trim_residual at ss_cold |

The row first_strobe_bias is therefore still missed, by a coupling of a few fF that the router places. The kept switches are not in the cell as it stands. Together with the floor clamp's series devices and XCL (`floor_clamp.md`, `coarse_loop.md`) the channel router found no free column for vdd, eab or released_b in any of five placements of the new devices, so the cell keeps its sources on vbp, switched at their supply, and the first strobe after ready sees the -41.2 mV of the first row until the core is redrawn. Ending the trim earlier in the hold, so that vbp has recovered before ready, is the other step left, and it costs the wake only clocks.

Note that vbp at the first strobe of any conversion moves by up to 9 mV with the input and the conversions before it (386 mV after x = 0.25 and 394 mV at x = 128.25 in the ss_cold ramp with the diode leg). The ramp therefore judges vbp against its value three clocks before ready (row first_strobe_bias) and not against the later conversion of the same input, which gave -0.80 mV in that run only because of the conversions before it. It also prints vbp just before the first sampling edge, which leaves out the first sample's own kick on vbp.
