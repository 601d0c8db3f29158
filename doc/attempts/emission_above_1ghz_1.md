# emission_above_1ghz, attempt 1: the gate gap held within 0 to 20 ps

The channel charge of the switch that turns off reaches rf_in while the RF node floats, until the next switch conducts. Before this attempt the gap between adjacent gates (lo_phase, 1.05 V level) was 25.2 ps at tt, 68.8 ps at ss_hot, 33.4 ps at ss_cold and 5.5 ps at ff_cold, and the largest line from 1 to 6.4 GHz was -39.54, -36.79, -41.80 and -41.87 dBm (`signoff sim signoff/easel_octet.toml lo_emission --corner C` at 184d820).

The gap is the difference of two paths of about 450 to 700 ps, from the clock edge through the register, the predriver and the final inverter, one for the falling gate and one for the rising gate. Single-device changes moved the gap at every corner in nearly the same proportions (ss_hot 1.3 to 1.9 times tt, ff_cold 0.6 to 0.9 times tt), while the gap needed 3.8 times tt at ss_hot and almost no change at ff_cold. Ten single-device sensitivities at the four corners gave a linear model, and two rounds of corrections on it gave the built sizes: register M11 3.75, M13/M14 2.4, M15 1.83, M16 1.42 um, predriver stages 0.5/0.6, 1.51/1, 10.77/5.87 um. The final inverters of the drawn core are unchanged.

| Corner | Gap before (ps) | Gap after, narrowest to widest (ps) | Largest line 1 to 6.4 GHz before (dBm) | After (dBm) |
|---|---|---|---|---|
| tt | 25.2 | 2.1 to 5.3 | -39.54 | -45.24 (3.2 GHz) |
| ss_hot | 68.8 | 9.4 to 15.5 | -36.79 | -47.21 (3.2 GHz) |
| ss_cold | 33.4 | 8.2 to 14.4 | -41.80 | -46.52 (3.2 GHz) |
| ff_cold | 5.5 | 2.3 to 6.9 | -41.87 | -43.13 (4.8 GHz) |

Runs: `signoff sim signoff/easel_octet.toml lo_phase --corner C` and `... lo_emission --corner C` on the circuit of 9a56e8b, 2026-12-21. The sensitivities and the corrections ran on scratch copies of lo_phase with the window of lo_emission, which were not kept.

The gap row holds at every corner and the lines fell by 1.3 to 10.4 dB, but only ss_hot reaches -47 dBm.
