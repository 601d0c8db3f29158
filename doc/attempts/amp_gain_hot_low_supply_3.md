# amp_gain_hot_low_supply, attempt 3: bodies at vdd with a 150/0.42 um output PMOS

Same crossing. The input-pair bodies at vdd and an output PMOS of 150/0.42 um give A = 19.1 under the H3 = 1 load and 17.3 under the H3 = 5 load at ff, 1.62 V, 85 C with low passives, and 24.8 and 21.8 with high passives, with the output pole above 250 MHz at every corner. This design was kept until attempt 4 (design review R10), and every binding row held at all five crossings (crossing notes at that time).

Runs: `signoff sim crossings/easel_octet.toml amp_gain --corner ff_hot_low_vdd` and `--corner ff_hot_low_vdd_high_rc`, 2026-12-20, on the committed amplifier.

## Why the floor of 20 stays out of reach

A = gm·R_FB·(1 - loss). The input pair works near weak inversion, so at the fixed bench current of the specification gm ≈ I/(n·VT) falls as 1/T, while res_high_po moves by ±15.6 % with process and only +0.05 %/K with temperature. From ff, 1.98 V, -40 C with high passives to ff, 1.62 V, 85 C with low passives, A spans 19.1 to 37.6 under the H3 = 1 load and 17.3 to 35.5 under the H3 = 5 load, ratios of 2.0 and 2.1 (2.2 by hand over the whole range) against the 1.75 of the 20 to 35 window. No fixed gain meets both ends, and the changes above move both ends together. Holding A to a resistor needs a bias current proportional to VT/R, which the bench supplies, so with a constant bench current the spread stays. A gm servo on chip would make a poly resistor the bias reference, which the specification's bench-supplied bias rules out (design review R18).
