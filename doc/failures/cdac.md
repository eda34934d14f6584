# Design failures: bias, clkgen and cdac

## Switch sweep lost its operating point at ss_cold

The switch sweep includes the whole DAC in power-down so that its switch cells are brought in. At ss, 1.08 V, 0 C the operating point failed (gmin stepping, source stepping and the transient operating point all gave up), while tt converged. Removing single wire loads made it converge or fail at random, so the circuit was fine and the default sparse solver was losing its pivots. The switch and bit-cell testbenches now set `.option klu`, which converges at once. The whole-circuit testbenches will meet the same operating point at ss_cold.

## KLU lost the operating point once every unit capacitor was its own instance

With the 128 unit capacitors of the MSB on one bottom plate (each cap_cmim carries its own 55 mohm series resistor), KLU failed the switches deck's operating point at tt, both with the DAC tracking and in power-down, and stopped in the transient operating point. It reported a singular matrix at the MSB's bottom plate. The same deck converged with the MSB as one instance with m=128, or with the lower bits alone split, and a small circuit of the array and one MSB switch converged too, so we did not find the exact cause. The default solver reaches the operating point by gmin or source stepping at tt, ss_cold and ff_hot, so the switches deck now uses it. The bit-cell deck starts from zero supplies and keeps KLU, which converges there at every corner.

## Decision reached the next bit cell

In the first bit-cell run a 0 decision cleared the next bit before its own strobe. The strobe was the low phase of clk_core, so it fell about 100 ps after the clk_core edge that moves the pointer, and for that moment `done AND strobe` was still high on the new pointer. The strobe now comes from the ungated clock and clk_core has two more inverters, so the strobe ends about 95 ps before clk_core rises (tt scratch run) and the pointer moves 100 to 200 ps after that.

## First trial went to ground before vref

The MSB trial read -269 mV on the top plates at the first strobe instead of -100 mV (bitcells testbench, tt). The ground enable and the reference enable rose together, and the slow reference enable let every plate take its ground request first, so the plates whose code was 1 went to vss and came back through the reference gate a nanosecond later. The ground enable now trails the reference enable by two gates, and the trial reads -97.4 mV, which is the ideal value times the top-plate attenuation.

## Parameter named ln

The first clkgen inverter had a parameter `ln` for the NMOS length. ngspice reads `ln` as the logarithm function and stopped with a formula error inside the device model. The parameters are now `lengthn` and `lengthp`.

## Sampling network too slow for 1.5 clocks of tracking

At ss, 1.08 V, 0 C the sampling gates are worst near 0.5 to 0.55 V, where the NMOS and the PMOS (well at vref) are both near threshold. The first cut's gates (0.2 um NMOS and 0.4 um PMOS a unit) gave 833 ohm at the MSB and a network time constant of 1.57 ns (switches deck on the first cut's cells, hand run at ss_cold), against 0.95 ns. Widening the gates to 0.6 um NMOS and 0.6 um PMOS a unit (equal widths, since both devices carry about the same current a micron there) brought the MSB gate to 374 ohm and the time constant to 1.06 ns. The rest is the 100 ohm source and the top-plate switch (0.42 ns at 0 V input, where the gates are strong), so the top-plate switches went from 20 um to 60 um. The network now gives 0.897 ns at ss_cold (`signoff sim ... switches --corner ss_cold`). The 0.6 ns of the 400 MHz stretch is still missed, because the source alone takes 0.22 ns and the gates would need about three times their width again. The deck prints the loads on sample_l, sample_lb and sample_e for the clock generator.

## Plates held vref and vss while the sampling gates opened

With the plate enable taken from sample_e, the plates let go of vref and vss about 0.4 ns after the sampling gates had opened at the start of sampling (bit-cell deck, ss_cold scratch run). The three times wider top-plate switches slow sample_e's edge to about 0.4 ns, while sample_l comes from its own chain. The enable is now taken from sample_eb, which comes one stage earlier and is lightly loaded.

## Bit switching after a decision is slow at ss_cold

From dv to the driver's last stage takes about 1.0 ns for an early trial and 0.7 ns (vref side off) to 1.0 ns (ground side on) for a decision of 0 at ss_cold (bit-cell deck, scratch run). The path has two complex gates with three-device PMOS stacks in the bit cell and six stages of non-overlapping drive, three to turn one side off and three to turn the other on. Widening the complex gates, the dv buffer and the first driver stage took the early trial from 1.23 ns to 1.0 ns and the decision of 0 from 1.15 ns to 1.0 ns. Widening the driver's later stages as well gained nothing, because each stage then loads the one before. The plan allows 0.3 ns. With the bench's decisions 0.45 ns after each strobe the plates still settle within 0.1 LSB of the ideal trial at every strobe at ss_cold, but with the latch's real 1.4 to 1.8 ns at ss_cold this leaves too little settling, and it is still open.

## Power-down current into vcm

The 0.34 uA that vcm drew in power-down in the first cut flowed through the DAC's top-plate switches. With sample_e low in power-down the top plates floated, were kicked below ground as the bottom plates went to vss, and then drew vcm current through the half-on switches. The clock generator now holds sample_e high in power-down, so the top plates sit at vcm. The pd deck at tt then gives 0.94 nA into vcm with this DAC and 1.4 nA with the first cut's DAC (hand runs of the pd deck). Note that sample_e and sample_eb are then both high in power-down. The DAC uses sample_eb only together with its own pd term, so this is harmless.
