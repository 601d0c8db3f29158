# emission_above_1ghz, attempt 2: faster gate edges with the gap in its band

With the gap within its band (attempt 1), what is left of each phase change is the time between the charge that leaves the turning-off channel and the charge that enters the next one. A channel gives up or draws its charge while its gate runs between the switch threshold and the supply, so the two charges are apart by the gap plus about T (vdd - Vth) / vdd, where T is the edge time. Faster edges shorten that part.

The final inverters were made 1.5 times wider (PMOS 4 x 13.5 um, NMOS 2 x 12 um) and predriver stages 2 and 3 wider to match (2.2/1.46 and 16/8.8 um), with the register's M11 at 4.4 um to bring the gap back into its band. The gate rise fell from 63 to 47 ps at tt.

| Corner | Gap (ps) | Largest line 1 to 6.4 GHz (dBm) | Attempt 1 (dBm) |
|---|---|---|---|
| tt | 1.7 to 4.8 | -45.7 (4.8 GHz) | -45.2 |
| ss_hot | 7.1 to 13.2 | -47.4 (3.2 GHz) | -47.2 |
| ss_cold | 0.7 to 6.9 | -48.6 (3.2 GHz) | -46.5 |
| ff_cold | 1.9 to 6.7 | -43.5 (4.8 GHz) | -43.1 |

Runs: scratch copies of lo_phase with lo_emission's window and stand-in, with the extracted core's final inverters widened in the netlist, 2026-12-21; not kept. An earlier trial with doubled final inverters and predriver stages, before the gap was corrected, left the lines where they were (-39.1 dBm at tt, -34.4 dBm at ss_hot), because the gap still dominated.

The 1.6 GHz lines fell by 1 to 3 dB, but the 4.8 and 6.4 GHz lines hardly moved, and ff_cold stays near -43.5 dBm. The gain did not justify redrawing the core, and the change was not built.
