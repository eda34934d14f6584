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
