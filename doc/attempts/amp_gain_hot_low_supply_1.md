# amp_gain_hot_low_supply, attempt 1: wider and more degenerated top sources

Crossing ff, 1.62 V, 85 C, low passives. Starting point: A = 14.9 under the H3 = 1 load and 13.2 under the H3 = 5 load, with the top sources (MTOPP, MTOPN) out of saturation (Vds 0.16 V against Vdsat 0.27 V) and 0.28 V across the input pair.

| Change | A, H3 = 1 load | A, H3 = 5 load |
|---|---|---|
| Top sources at twice the width | 14.9 | 12.6 |
| The same with twice the source degeneration | 14.8 | 13.1 |

Runs: scratch copies of benches/amp_gain.sp at that crossing (`signoff sim crossings/easel_octet.toml amp_gain --corner ff_hot_low_vdd`), 2026-12-20. The copies were not kept.

Neither change moved the gain, so the top sources were not what limited it. The pair and the output stage were examined next.
