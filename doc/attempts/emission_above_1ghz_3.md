# emission_above_1ghz, attempt 3: dummy switches and cancelling capacitors on the RF node

A dummy switch with both ends on the RF node, driven by the complement of its switch's gate, takes back the charge that the switch gives up. The dummies were tried with an ideal split final stage: each dummy's inverter is fed from the exact complement of lob_j, so its edge lies within a few ps of the switch's edge at every corner, which is better than a drawn split stage can do. The register and predriver are those of attempt 1.

| Lever (scratch, on the sizes of attempt 1) | tt (dBm) | ff_cold (dBm) |
|---|---|---|
| None (attempt 1) | -45.3 | -42.8 |
| Half-size dummies, 75/0.15 um | -37.2 | -35.9 |
| Dummies of 15/0.15 um | -45.8 | -43.2 |
| Dummies of 30/0.15 um | -43.3 | -41.0 |
| 30 fF from each complement gate to the RF node | -41.2 | -39.9 |
| 60 fF from each complement gate to the RF node | -40.3 | -38.8 |

The half-size dummies also gave -37.3 dBm at ss_hot and -35.7 dBm at ss_cold. Runs: scratch copies of lo_phase with lo_emission's window and stand-in, the dummies added to the extracted core's netlist, 2026-12-21; not kept.

The half-size rule assumes that the switch's charge splits evenly between its two ends. Here the bi end sees CB, about 1 ohm at 3 GHz, and the RF end the 50 ohm source, so most of the charge goes to bi and a half-size dummy over-compensates by most of its own channel charge. A dummy sized for the RF share cancels too little to matter, and capacitors for the overlap part only add a doublet, because the falling and the rising gate of a phase change already cancel each other's overlap coupling. Dummies were not built, and the RF node stays at its drawn capacitance.
