# Design failures: bias, clkgen and cdac

## Switch sweep lost its operating point at ss_cold

The switch sweep includes the whole DAC in power-down so that its switch cells are brought in. At ss, 1.08 V, 0 C the operating point failed (gmin stepping, source stepping and the transient operating point all gave up), while tt converged. Removing single wire loads made it converge or fail at random, so the circuit was fine and the default sparse solver was losing its pivots. The switch and bit-cell testbenches now set `.option klu`, which converges at once. The whole-circuit testbenches will meet the same operating point at ss_cold.

## Decision reached the next bit cell

In the first bit-cell run a 0 decision cleared the next bit before its own strobe. The strobe was the low phase of clk_core, so it fell about 100 ps after the clk_core edge that moves the pointer, and for that moment `done AND strobe` was still high on the new pointer. The strobe now comes from the ungated clock and clk_core has two more inverters, so the strobe ends about 95 ps before clk_core rises (tt scratch run) and the pointer moves 100 to 200 ps after that.

## First trial went to ground before vref

The MSB trial read -269 mV on the top plates at the first strobe instead of -100 mV (bitcells testbench, tt). The ground enable and the reference enable rose together, and the slow reference enable let every plate take its ground request first, so the plates whose code was 1 went to vss and came back through the reference gate a nanosecond later. The ground enable now trails the reference enable by two gates, and the trial reads -97.4 mV, which is the ideal value times the top-plate attenuation.

## Parameter named ln

The first clkgen inverter had a parameter `ln` for the NMOS length. ngspice reads `ln` as the logarithm function and stopped with a formula error inside the device model. The parameters are now `lengthn` and `lengthp`.
