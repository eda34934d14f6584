# Crossings

Each block's shortest bench, run once outside CI by `make crossings` (`tools/crossings.py`) on the
schematic, with no mismatch. A crossing with swapped passives is the deck that `signoff sim` wrote
for the transistor corner, rerun by ngspice with the resistor and capacitor libraries of the other
corner, so signoff judged only the transistor corner and its rows are not given there. A
crossing marked 'missed' is one where signoff reported a row missed or the run failed; with
swapped passives only a failed run counts.

| Bench | Block | Crossing | Result | Figures | signoff |
|---|---|---|---|---|---|
| bias | bias | ss 1.08 V 0 C | met | startup_ns 95.67, iref_ua 7.101 | row bias_startup, met on the schematic: 95.67 ns (at most 400) at ss_cold temp=0.0 vdd=1.08 |
| bias | bias | ss 1.32 V 0 C | met | startup_ns 54.3, iref_ua 9.843 | row bias_startup, met on the schematic: 54.3 ns (at most 400) at ss_cold temp=0.0 vdd=1.32 |
| bias | bias | ss 1.08 V 105 C | met | startup_ns 166.7, iref_ua 13.26 | row bias_startup, met on the schematic: 166.674 ns (at most 400) at ss_cold temp=105.0 vdd=1.08 |
| bias | bias | ss 1.32 V 105 C | met | startup_ns 139.3, iref_ua 15.48 | row bias_startup, met on the schematic: 139.35 ns (at most 400) at ss_cold temp=105.0 vdd=1.32 |
| bias | bias | ff 1.08 V 105 C | met | startup_ns 122.2, iref_ua 24.75 | row bias_startup, met on the schematic: 122.198 ns (at most 400) at ff_hot temp=105.0 vdd=1.08 |
| bias | bias | ss 1.08 V 0 C, bcs passives | ran | startup_ns 136.4, iref_ua 12.41 | not judged: signoff ran the transistor corner's own passives |
| bias | bias | ff 1.32 V 105 C, wcs passives | ran | startup_ns 133.5, iref_ua 16.5 | not judged: signoff ran the transistor corner's own passives |
| latch | comparator latch | ss 1.08 V 0 C | met | latch_delay_ns 0.7812, latch_delay_stretch_ns 0.7748, trip_mv 0.075, preamp_gain 3.249, preamp_tau_ns 0.114, wrong_decisions 0, undefined_decisions 0, done_not_reset 0 | row latch_speed, met on the schematic: 0.7812 ns (at most 0.8) at ss_cold temp=0.0 vdd=1.08; row latch_speed_40msps, missed on the schematic: 0.7748 ns (at most 0.5) at ss_cold temp=0.0 vdd=1.08; row latch_trip, met on the schematic: 0.075 mV (at least -0.1, at most 0.1) at ss_cold temp=0.0 vdd=1.08; row latch_decisions, met on the schematic: 0 (at most 0) at ss_cold temp=0.0 vdd=1.08; row latch_undefined, met on the schematic: 0 (at most 0) at ss_cold temp=0.0 vdd=1.08; row latch_reset, met on the schematic: 0 (at most 0) at ss_cold temp=0.0 vdd=1.08; row preamp_gain, met on the schematic: 3.24913 (at least 2.7, at most 3.5) at ss_cold temp=0.0 vdd=1.08; row preamp_settling, met on the schematic: 0.113953 ns (at most 0.2) at ss_cold temp=0.0 vdd=1.08 |
| latch | comparator latch | ss 1.32 V 0 C | missed | latch_delay_ns 0.5544, latch_delay_stretch_ns 0.5484, trip_mv 0.07, preamp_gain 3.87, preamp_tau_ns 0.1046, wrong_decisions 0, undefined_decisions 0, done_not_reset 0 | row latch_speed, met on the schematic: 0.5544 ns (at most 0.8) at ss_cold temp=0.0 vdd=1.32; row latch_speed_40msps, missed on the schematic: 0.5484 ns (at most 0.5) at ss_cold temp=0.0 vdd=1.32; row latch_trip, met on the schematic: 0.07 mV (at least -0.1, at most 0.1) at ss_cold temp=0.0 vdd=1.32; row latch_decisions, met on the schematic: 0 (at most 0) at ss_cold temp=0.0 vdd=1.32; row latch_undefined, met on the schematic: 0 (at most 0) at ss_cold temp=0.0 vdd=1.32; row latch_reset, met on the schematic: 0 (at most 0) at ss_cold temp=0.0 vdd=1.32; row preamp_gain, missed on the schematic: 3.86953 (at least 2.7, at most 3.5) at ss_cold temp=0.0 vdd=1.32; row preamp_settling, met on the schematic: 0.104564 ns (at most 0.2) at ss_cold temp=0.0 vdd=1.32 |
| latch | comparator latch | ss 1.08 V 105 C | missed | latch_delay_ns 0.8804, latch_delay_stretch_ns 0.8691, trip_mv 0.065, preamp_gain 2.969, preamp_tau_ns 0.1031, wrong_decisions 0, undefined_decisions 0, done_not_reset 0 | row latch_speed, missed on the schematic: 0.8804 ns (at most 0.8) at ss_cold temp=105.0 vdd=1.08; row latch_speed_40msps, missed on the schematic: 0.8691 ns (at most 0.5) at ss_cold temp=105.0 vdd=1.08; row latch_trip, met on the schematic: 0.065 mV (at least -0.1, at most 0.1) at ss_cold temp=105.0 vdd=1.08; row latch_decisions, met on the schematic: 0 (at most 0) at ss_cold temp=105.0 vdd=1.08; row latch_undefined, met on the schematic: 0 (at most 0) at ss_cold temp=105.0 vdd=1.08; row latch_reset, met on the schematic: 0 (at most 0) at ss_cold temp=105.0 vdd=1.08; row preamp_gain, met on the schematic: 2.96936 (at least 2.7, at most 3.5) at ss_cold temp=105.0 vdd=1.08; row preamp_settling, met on the schematic: 0.103149 ns (at most 0.2) at ss_cold temp=105.0 vdd=1.08 |
| latch | comparator latch | ss 1.32 V 105 C | met | latch_delay_ns 0.6441, latch_delay_stretch_ns 0.6355, trip_mv 0.06, preamp_gain 3.391, preamp_tau_ns 0.09696, wrong_decisions 0, undefined_decisions 0, done_not_reset 0 | row latch_speed, met on the schematic: 0.6441 ns (at most 0.8) at ss_cold temp=105.0 vdd=1.32; row latch_speed_40msps, missed on the schematic: 0.6355 ns (at most 0.5) at ss_cold temp=105.0 vdd=1.32; row latch_trip, met on the schematic: 0.06 mV (at least -0.1, at most 0.1) at ss_cold temp=105.0 vdd=1.32; row latch_decisions, met on the schematic: 0 (at most 0) at ss_cold temp=105.0 vdd=1.32; row latch_undefined, met on the schematic: 0 (at most 0) at ss_cold temp=105.0 vdd=1.32; row latch_reset, met on the schematic: 0 (at most 0) at ss_cold temp=105.0 vdd=1.32; row preamp_gain, met on the schematic: 3.39103 (at least 2.7, at most 3.5) at ss_cold temp=105.0 vdd=1.32; row preamp_settling, met on the schematic: 0.0969556 ns (at most 0.2) at ss_cold temp=105.0 vdd=1.32 |
| latch | comparator latch | ff 1.08 V 105 C | met | latch_delay_ns 0.6341, latch_delay_stretch_ns 0.6253, trip_mv 0.03, preamp_gain 2.712, preamp_tau_ns 0.1096, wrong_decisions 0, undefined_decisions 0, done_not_reset 0 | row latch_speed, met on the schematic: 0.6341 ns (at most 0.8) at ff_hot temp=105.0 vdd=1.08; row latch_speed_40msps, missed on the schematic: 0.6253 ns (at most 0.5) at ff_hot temp=105.0 vdd=1.08; row latch_trip, met on the schematic: 0.03 mV (at least -0.1, at most 0.1) at ff_hot temp=105.0 vdd=1.08; row latch_decisions, met on the schematic: 0 (at most 0) at ff_hot temp=105.0 vdd=1.08; row latch_undefined, met on the schematic: 0 (at most 0) at ff_hot temp=105.0 vdd=1.08; row latch_reset, met on the schematic: 0 (at most 0) at ff_hot temp=105.0 vdd=1.08; row preamp_gain, met on the schematic: 2.71237 (at least 2.7, at most 3.5) at ff_hot temp=105.0 vdd=1.08; row preamp_settling, met on the schematic: 0.10957 ns (at most 0.2) at ff_hot temp=105.0 vdd=1.08 |
| latch | comparator latch | ss 1.08 V 0 C, bcs passives | ran | latch_delay_ns 0.7471, latch_delay_stretch_ns 0.7431, trip_mv 0.045, preamp_gain 2.755, preamp_tau_ns 0.1123, wrong_decisions 0, undefined_decisions 0, done_not_reset 0 | not judged: signoff ran the transistor corner's own passives |
| latch | comparator latch | ff 1.32 V 105 C, wcs passives | ran | latch_delay_ns 0.5015, latch_delay_stretch_ns 0.4944, trip_mv 0.06, preamp_gain 3.359, preamp_tau_ns 0.0934, wrong_decisions 0, undefined_decisions 0, done_not_reset 0 | not judged: signoff ran the transistor corner's own passives |
| loop | comparator trim loop | ss 1.08 V 0 C | met | phase_margin_deg 94.46 / 59.01 / 94.45 / 58.87, crossover_hz 1.315e+05 / 1.315e+05 / 3.441e+05 / 3.441e+05 / 1.315e+05 / 1.315e+05 / 3.443e+05 / 3.443e+05, erramp_gain_db 17.69 / 68.42 / 17.69 / 69.94 | row loop_stability, met on the schematic: 58.8653 deg (at least 45) at ss_cold temp=0.0 vdd=1.08; 4 values from 58.865 to 94.456 |
| loop | comparator trim loop | ss 1.32 V 0 C | met | phase_margin_deg 90.27 / 51.52 / 90.27 / 51.99, crossover_hz 1.821e+05 / 1.821e+05 / 4.63e+05 / 4.63e+05 / 1.821e+05 / 1.821e+05 / 4.567e+05 / 4.567e+05, erramp_gain_db 17.22 / 72.52 / 17.22 / 72.56 | row loop_stability, met on the schematic: 51.5218 deg (at least 45) at ss_cold temp=0.0 vdd=1.32; 4 values from 51.522 to 90.273 |
| loop | comparator trim loop | ss 1.08 V 105 C | met | phase_margin_deg 112.6 / 66.33 / 112.6 / 65.3, crossover_hz 8.805e+04 / 8.805e+04 / 3.065e+05 / 3.065e+05 / 8.808e+04 / 8.808e+04 / 3.128e+05 / 3.128e+05, erramp_gain_db 13.23 / 67.23 / 13.23 / 67.95 | row loop_stability, met on the schematic: 65.2988 deg (at least 45) at ss_cold temp=105.0 vdd=1.08; 4 values from 65.299 to 112.61 |
| loop | comparator trim loop | ss 1.32 V 105 C | met | phase_margin_deg 110 / 60.94 / 110 / 61.24, crossover_hz 1.153e+05 / 1.153e+05 / 3.961e+05 / 3.961e+05 / 1.153e+05 / 1.153e+05 / 3.909e+05 / 3.909e+05, erramp_gain_db 13.06 / 69.09 / 13.06 / 69.19 | row loop_stability, met on the schematic: 60.9409 deg (at least 45) at ss_cold temp=105.0 vdd=1.32; 4 values from 60.941 to 109.97 |
| loop | comparator trim loop | ff 1.08 V 105 C | met | phase_margin_deg 68.36 / 65.78, crossover_hz 4.767e+05 / 4.767e+05 / 5.095e+05 / 5.095e+05, erramp_gain_db 5.488 / 61.72 / 5.49 / 62.81 | row loop_stability, met on the schematic: 65.7799 deg (at least 45) at ff_hot temp=105.0 vdd=1.08; 2 values from 65.78 to 68.359 |
| loop | comparator trim loop | ss 1.08 V 0 C, bcs passives | ran | phase_margin_deg 106.1 / 67.47 / 106.1 / 66.27, crossover_hz 1.544e+05 / 1.544e+05 / 4.096e+05 / 4.096e+05 / 1.546e+05 / 1.546e+05 / 4.24e+05 / 4.24e+05, erramp_gain_db 15.82 / 66.66 / 15.83 / 67.89 | not judged: signoff ran the transistor corner's own passives |
| loop | comparator trim loop | ff 1.32 V 105 C, wcs passives | ran | phase_margin_deg 50.22 / 51.07, crossover_hz 5.697e+05 / 5.697e+05 / 5.561e+05 / 5.561e+05, erramp_gain_db 5.611 / 66.71 / 5.615 / 66.8 | not judged: signoff ran the transistor corner's own passives |
| trim | comparator trim loop | ss 1.08 V 0 C | met | residual_worst_mv 0.6746, forward_bias_v 0.2233 | row forward_bias, met on the schematic: 0.2233273 V (at most 0.4) at ss_cold temp=0.0 vdd=1.08 |
| trim | comparator trim loop | ss 1.32 V 0 C | met | residual_worst_mv 0.6515, forward_bias_v 0.08071 | row forward_bias, met on the schematic: 0.08070866 V (at most 0.4) at ss_cold temp=0.0 vdd=1.32 |
| trim | comparator trim loop | ss 1.08 V 105 C | met | residual_worst_mv 0.871, forward_bias_v 0.1053 | row forward_bias, met on the schematic: 0.1052644 V (at most 0.4) at ss_cold temp=105.0 vdd=1.08 |
| trim | comparator trim loop | ss 1.32 V 105 C | met | residual_worst_mv 0.7087, forward_bias_v 0.01939 | row forward_bias, met on the schematic: 0.01939038 V (at most 0.4) at ss_cold temp=105.0 vdd=1.32 |
| trim | comparator trim loop | ff 1.08 V 105 C | met | residual_worst_mv 2.352, forward_bias_v 0 | row forward_bias, met on the schematic: 0 V (at most 0.4) at ff_hot temp=105.0 vdd=1.08 |
| trim | comparator trim loop | ss 1.08 V 0 C, bcs passives | ran | residual_worst_mv 0.7113, forward_bias_v 0.2084 | not judged: signoff ran the transistor corner's own passives |
| trim | comparator trim loop | ff 1.32 V 105 C, wcs passives | ran | residual_worst_mv 1.496, forward_bias_v 0 | not judged: signoff ran the transistor corner's own passives |
| switches | cdac switches | ss 1.08 V 0 C | met | sampling_tau_ns 0.8971, r_sample_ohm 373.8, r_ref_ohm 505.3, r_gnd_ohm 211.5 |  |
| switches | cdac switches | ss 1.32 V 0 C | met | sampling_tau_ns 0.4473, r_sample_ohm 49.87, r_ref_ohm 82.62, r_gnd_ohm 119.7 |  |
| switches | cdac switches | ss 1.08 V 105 C | met | sampling_tau_ns 0.616, r_sample_ohm 147.1, r_ref_ohm 193.3, r_gnd_ohm 224.9 |  |
| switches | cdac switches | ss 1.32 V 105 C | met | sampling_tau_ns 0.4397, r_sample_ohm 38.95, r_ref_ohm 62.45, r_gnd_ohm 136.3 |  |
| switches | cdac switches | ff 1.08 V 105 C | met | sampling_tau_ns 0.3995, r_sample_ohm 47.5, r_ref_ohm 60.73, r_gnd_ohm 149.3 |  |
| switches | cdac switches | ss 1.08 V 0 C, bcs passives | ran | sampling_tau_ns 0.7648, r_sample_ohm 373.8, r_ref_ohm 505.3, r_gnd_ohm 211.5 | not judged: signoff ran the transistor corner's own passives |
| switches | cdac switches | ff 1.32 V 105 C, wcs passives | ran | sampling_tau_ns 0.4124, r_sample_ohm 20.64, r_ref_ohm 31.78, r_gnd_ohm 98.32 | not judged: signoff ran the transistor corner's own passives |
| bitcells | cdac bit cells and clkgen | ss 1.08 V 0 C | met | code 157, late_errors 0 | row late_decision, met on the schematic: 0 (at most 0) at ss_cold temp=0.0 vdd=1.08 |
| bitcells | cdac bit cells and clkgen | ss 1.32 V 0 C | met | code 157, late_errors 0 | row late_decision, met on the schematic: 0 (at most 0) at ss_cold temp=0.0 vdd=1.32 |
| bitcells | cdac bit cells and clkgen | ss 1.08 V 105 C | met | code 157, late_errors 0 | row late_decision, met on the schematic: 0 (at most 0) at ss_cold temp=105.0 vdd=1.08 |
| bitcells | cdac bit cells and clkgen | ss 1.32 V 105 C | met | code 157, late_errors 0 | row late_decision, met on the schematic: 0 (at most 0) at ss_cold temp=105.0 vdd=1.32 |
| bitcells | cdac bit cells and clkgen | ff 1.08 V 105 C | met | code 157, late_errors 0 | row late_decision, met on the schematic: 0 (at most 0) at ff_hot temp=105.0 vdd=1.08 |
| bitcells | cdac bit cells and clkgen | ss 1.08 V 0 C, bcs passives | ran | code 157, late_errors 0 | not judged: signoff ran the transistor corner's own passives |
| bitcells | cdac bit cells and clkgen | ff 1.32 V 105 C, wcs passives | ran | code 157, late_errors 0 | not judged: signoff ran the transistor corner's own passives |
