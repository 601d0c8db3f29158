# Design failures

Each entry is a failure met while the first-cut circuits were designed at typical, with its cause and fix. Figures of a failed version come from scratch ngspice runs of that version, which are not kept. Figures of the fix come from the bench named beside them.

## LO path and mixer

- **Slow register output.** The first output gate of lo_reg was a NOR of the stored node and clkb with 2 um series PMOS. Clock to output took 240 ps at tt and lo reached only 1.28 V within a pulse. The gate became a NAND of the stored value and clk followed by an inverter, which takes 137 ps at tt and 200 ps at ss_cold.
- **Adjacent lo pulses overlapped.** With 1 um NAND PMOS, lo_j fell 63 ps after lo_j+1 rose (tt, mid-supply). A 2.5 um NAND PMOS and a 2 um output NMOS make the fall faster than the next rise.
- **Clock splitter skew and latch-up.** With pfet_01v8 the skew reached 25 to 60 ps at ss_cold, because the N/P strength ratio moves from 2.4 to 3.5 across corners. Cross-coupled resistors of 1.6 to 2.3 kOhm against 0.42 to 0.6 um drivers latched the splitter at ss_cold. We moved to lvt PMOS, equal drivers in both paths, 2 kOhm resistors and a first-stage PMOS sized to centre the duty.
- **Over-skewed driver chain.** A switch driver chain that alternated strong PMOS and strong NMOS stages shrank the gate pulse to 405 ps at ss_cold and left a 137 ps gap at tt. A near-balanced chain with a slightly weak last PMOS fixed it.
- **Switch too narrow.** At W = 110 um the switch measured 11.7 ohm at tt and 19.9 ohm at ss_hot, over the 15 ohm budget. W = 150 um gives 8.7 and 14.7 ohm (mixer_ron). The RF node capacitance grows to 1.17 pF at tt and the drivers draw 0.97 mA instead of 0.8 mA.
- **Linearize hid earlier vectors.** In lo_phase, vectors made before `linearize` vanished because it switches the current plot. vdd is now linearized with the outputs.

## Amplifier and network

- **False operating point through vcm.** Bench loads and the 480 ohm mixer stand-ins returned to the bias block's vcm divider (4.8 kOhm Thevenin). In amp_gain the operating point came out with the outputs at vdd, and in one csb_ac mismatch sample ngspice settled with vcm and every baseband node near 0.13 V (h3_ratio 2.55). Bench loads now return to a buffered copy of vcm, and nothing on the chip draws DC current from vcm.
- **Common-mode loop margin at ss_cold.** The first CMFB error pair ran at 20 uA and amp_loop gave 51.7 degrees of common-mode margin at ss_cold. Halving the pair current to 10 uA moved the dominant pole down and gave 65.9 degrees there.
- **Two stacked gate-source drops in the class-AB bias.** A diode stack for the floating pair left the sink below it with almost no headroom at ss_cold. Each floating-pair gate is now set by a 20 uA replica servo.
- **Code fields too coarse for 3 %.** Leg 6 needs about 108 uS from only three units, which forced a unit near 36 uS. The H3 = 5 code then needed a leg-0 to leg-3 ratio of 1.95 but could only get 2, and its predicted H3 landed 8.1 % low (4.59, `make codes` at 2ebf89e). csb_ac measured 4.72 at tt, above the row's 4, and rx605 gave 6.84 dB at ss_hot. The fields were widened to 4 bits for legs 3 and 5 and 3 bits for leg 6 on a 16 uS unit. At d90bc39 the H3 = 5 code lands 1.7 % high in predicted H3 (5.08) and 1.8 % off in Y_B,1, csb_ac measures 5.22 at tt (worst of 30 samples 5.17) and rx605 gives 7.88 dB at ss_hot. The H3 = 1 code moves from 1.1 % to 4.6 % off in Y_B,1, because leg 0 and leg 6 each need about 6.7 units of 16 uS. The code notes (Circulant codes, Against the earlier fields) keep the full comparison.
- **Narrow poly strips are not binary.** At the 16 uS unit the 1-unit strip is 0.35 um wide, where the kit's effective width loses more to the edges than at 0.69 um and above. At L = 62.7 um a 0.70 um strip gave 2.14 times the conductance of a 0.35 um strip, not 2. Each strip is now trimmed to its weight (0.35, 0.655, 1.31, 2.62, 5.245 um at L = 61.3 um, within 0.3 % at tt), and the code tool adds up the conductances that csb_legs measures instead of unit multiples.
- **No sign function in ngspice's `let`.** csb_ac takes the sign of Im(Y_B,1) as `2*(x gt 0) - 1`.

## Crossings

The short benches ran once at the five crossings of the specification's ranges (`make crossings` at 280c303, figures in doc/crossings.md). Where a block figure left its own row, rx205 and rx605 ran there too, as `signoff sim crossings/easel_octet.toml rx205 --corner C --out DIR` at the same commit.

| Crossing | A, H3 = 1 and H3 = 5 loads | Gain | S11 | 605 MHz rejection |
|---|---|---|---|---|
| ss, 1.62 V, 85 C, low passives (ss_hot_low_rc) | 18.3, 17.0 | 29.0 dB | -15.9 dB | 8.34 dB |
| ff, 1.62 V, 85 C, low passives (ff_hot_low_vdd) | 14.8, 13.1 | 28.5 dB | -12.7 dB | 7.86 dB |
| ff, 1.62 V, 85 C, high passives (ff_hot_low_vdd_high_rc) | 14.9, 12.9 | 29.1 dB | -8.0 dB | 6.47 dB |

- **Amplifier gain below its window when hot at low supply.** A leaves the 20 to 35 window of the plan at the three hot, low-supply crossings above. At ss the low passives cost about a quarter of A, because A is the pair's gm times a poly resistor. At ff A hardly moves between low and high passives (14.8 and 14.9), so there the transistors set the loss, not the resistor. Every binding row of the short benches held at every crossing. The proposed fix is a bias whose gm tracks res_high_po, after the folding node and the output stage have been checked for headroom at ff, 1.62 V, 85 C (the headroom table of the amplifier notes covers ss_cold only). It is listed in signoff/pending.
- **S11 misses at fast, hot, low supply with slow passives.** At ff, 1.62 V, 85 C and high passives rx205 gives S11 of -8.0 dB against the row's -10 dB. csb_ac, which measures Y_B,1 under the H3 = 5 code, gives a real part of 1.59 mS there against 2.76 mS at tt, because A and the leg conductances fall together. The H3 = 1 code is built from the same legs and loses its match the same way. The H3 = 1 code already uses all seven units of leg 6, so no code of the present fields can restore it. The proposed fix is the same gm bias, which would leave Y_B,1 set by gm times a ratio of poly resistors. A fourth leg-6 bit with a trim code chosen per part is the fallback. It is listed in signoff/pending.

