# amp_gain_hot_low_supply, attempt 4: wide input pair and a tracking cascode bias

The noise and headroom redesign of bb_amp (amplifier notes, sections Headroom and Noise) made the input pair three times wider at the same current (2400/0.5 um), shortened the shunt resistors to 3.5 kOhm to hold A at tt, and made the cascode bias a replica of the sink degeneration. The wider pair runs deeper in weak inversion, so gm rises at every corner, and the shorter resistor takes it back at tt.

| Crossing | A, H3 = 1 load | A, H3 = 5 load | Run |
|---|---|---|---|
| ff, 1.62 V, 85 C, low passives (the row's condition) | 21.26 | 19.58 | `signoff sim crossings/easel_octet.toml amp_gain --corner ff_hot_low_vdd --samples 0`, commit c26cc7c |
| ss, 1.62 V, 85 C, low passives | | 18.38 | same, `--corner ss_hot_low_rc` |
| ff, 1.98 V, -40 C, high passives | 37.07 | 34.96 | same, `--corner ff_cold_high_rc` |

This is the design that is kept. The row improved from 17.3 to 19.58 but stays below 20, and the span over the crossings (18.4 to 37.1, a ratio of 2.0) is still wider than the 1.75 of the window, for the reason given in attempt 3.

## What the bias current law does

Runs of the same bench at the five crossings with other bench currents (`--at ibias_ua=I`, datasheet, section Amplifier gain and the bias current) show that most of the span follows the poly resistance rather than the temperature, because the pair runs in moderate inversion. With a current inversely proportional to the poly resistance, A stays between 20.5 and 33.3 at all five crossings, and with a PTAT current it spans 14.6 to 32.6. The specification fixes the bench current at a constant 20 uA, under which the row stays out of reach, and a current that tracks the poly on chip would make a resistor the bias reference (design review R18).
