# amp_gain_hot_low_supply, attempt 2: output PMOS length and input-pair bodies

Same crossing and starting point as attempt 1 (A = 14.9 and 13.2 under the H3 = 1 and H3 = 5 loads).

| Change | A, H3 = 1 load | A, H3 = 5 load | Note |
|---|---|---|---|
| Output PMOS at L = 0.5 um | 17.5 | 15.9 | its gate sits lower, the top sources regain saturation |
| Input-pair bodies at vdd | 17.2 | 15.3 | the body effect lifts the tail |
| Both together | 19.7 | 17.9 | best figure, but the output pole fell to 226 MHz at ss_hot |

Runs: scratch copies of benches/amp_gain.sp at that crossing and at ss_hot (`signoff sim crossings/easel_octet.toml amp_gain --corner ff_hot_low_vdd`, `signoff sim signoff/easel_octet.toml amp_gain --corner ss_hot`), 2026-12-20. The copies were not kept.

The combination was rejected because a 226 MHz output pole eats into the k = 3 loop margin (design review D4 asks for amplifier poles near 250 MHz or above).
