# Circulant codes

Each of the eight csb_phase cells holds a switched res_high_po resistor for every code bit, so a code word sets one circulant for the whole network. The code pins code0 to code14 are shared by all eight phases. Bits of legs 3 and 5 switch one resistor on each leg, which keeps the circulant symmetric and H3 real.

H3 is Re(Y_B,3) / Re(Y_B,1), the ratio of the conductances of the third-harmonic and fundamental terminations, as equation (2.33) of Reconfigurable Passive Mixer-First Receivers (Section 2.4.2) defines it. The code tool, the model and csb_ac's h3_ratio use this definition. With the complex-match term Y_B,1 and Y_B,3 carry opposite imaginary parts, so the magnitude of their ratio is smaller (3.84 for the H3 = 5 code).

The table holds three codes. The H3 = 1 code matches the input at 205 MHz, the H3 = 5 code also lowers conversion at 605 MHz, and the deep code (H3 = 7) lowers it further at the price of the heaviest load on the amplifiers.

| Code bits | Leg index | Bit weights, units |
|---|---|---|
| code[4:0] | 0 | 1, 2, 4, 8, 16 |
| code[8:5] | 3 and 5 together | 1, 2, 4, 8 |
| code[10:9] | 2 | 1, 2 |
| code[14:11] | 6 | 1, 2, 4, 8 |

The unit is 16 uS at tt, resistor and switch together (62.5 kOhm). The unit strip is 0.35 um wide and 61.3 um long, and a bit of weight 2^k is 2^k unit strips in parallel. Each switch has 2.5 um of width per unit, which keeps Ron near 0.9 % of its leg at tt and 1.2 % at ss_hot.

The code table assumes that every bit holds its binary weight times bit 0 at every corner, because the codes are computed from the bit conductances at tt. The own row code_weights holds csb_legs to 2 % at every corner. With unit strips the worst bit is 0.04, 0.09, 0.05 and 0.03 % off at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/easel_octet.toml csb_legs --corner C`, 2026-12-21). The earlier strips, trimmed in width to their weights at tt, were 2.9 % off at ss_hot and 3.2 % at ff_cold in the same runs, because the kit's width bias moves with process.

## How the codes are made

`make codes` runs tools/csb_iterate.tcl. It measures Rsw and the RF node capacitance (mixer_ron), the conductance of every bit (csb_legs) and the amplifier gain under each code's own load (amp_gain), all at tt. tools/csb_code.tcl then picks, for each code, the realizable circulant nearest to the design equations of Reconfigurable Passive Mixer-First Receivers, Section 2.4.2, and writes spice/csb_codes.spice, and with `-rtl` the mode table rtl/csb_modes.svh of the control logic. The gain is measured again under the new loads until the codes stop moving.

The code tool adds up the measured bit conductances, never unit multiples, so width bias, head resistance and switch resistance are counted as they are. It refuses a list with the wrong number of bits, a garbled value, or a bit more than 20 % away from its binary weight times bit 0, which catches a list in the wrong order or unit.

## Bit conductances at tt

From `signoff sim signoff/easel_octet.toml csb_legs --corner tt` with unit-strip bits (2026-12-21, 87a4663). Bits 5 to 8 are per leg.

| Bit | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| uS | 16.00 | 32.01 | 64.03 | 128.05 | 256.10 | 16.00 | 32.01 | 64.03 | 128.05 | 16.00 | 32.01 | 16.00 | 32.01 | 64.03 | 128.05 |

## Codes

From `make codes` with the drawn core, unit-strip bits and the amplifier after its noise and headroom changes (A = 26.87, 25.10 and 24.53 under the three loads at tt, Rsw = 7.78 Ohm and RF node capacitance 2.02 pF from the extracted core, 2026-12-21, at 17bb84a, written in 3d6f43d). The code words are those of the first pass at b30c70f. The target is Z_B,1 = 170.0 + j174.9 Ohm. Fields are given in units, in the order of the table above.

| Code | Value | Leg 0 | Legs 3 and 5 | Leg 2 | Leg 6 | Off in Y_B,1 | Predicted H3 |
|---|---|---|---|---|---|---|---|
| H3 = 1 | 14342 | 6 | 0 | 0 | 7 | 2.4 % | 1.00 |
| H3 = 5 | 14709 | 21 | 11 | 0 | 7 | 4.5 % | 5.18 |
| deep, H3 = 7 | 14842 | 26 | 15 | 0 | 7 | 4.8 % | 6.77 |

The extracted RF node carries 2.02 pF against 0.77 pF on the schematic, so the complex-match term grows. With three leg-6 bits the H3 = 5 code would have needed eight units at the earlier gain, one more than the field held, and would have landed 9 % off in Y_B,1. Leg 6 therefore has a fourth bit (code14). Neither code of the table sets it at tt, and it leaves the complex match room for the wiring and pad capacitance of the next level.

## Deep code

The 605 MHz tone reaches each bi node through the node admittance 1/480 Ohm + jwCB + Y_B,3 at the 5 MHz IF, so the rejection against the H3 = 1 code follows the ratio of the two node admittances and the ratio of the two gains A. Re(Y_B,3) is the lever. Im(Y_B,3) from leg 6 adds to the +j of CB, so cancelling it would lose rejection.

The H3 of the deep code is the input `-h3_deep` of the code tool, set in tools/csb_iterate.tcl, and the code tool makes the code from the same equations and measured bits as the other two. We chose H3 = 7 with the model. The model bench's parameter benches were run at every corner (`signoff sim model/easel_octet.toml model_parameters --corner C`, 2026-12-21, with the deep code of the first pass in the table), and the model in Icarus gave the 605 MHz conversion of candidate codes against the H3 = 1 code:

| Code | Fields | H3 | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| 14709 (H3 = 5) | 21 11 0 7 | 5.15 | 8.65 dB | 8.22 dB | 8.72 dB | 9.26 dB |
| 14742 (H3 = 6 asked) | 22 12 0 7 | 5.72 | 9.12 dB | 8.67 dB | 9.18 dB | 9.75 dB |
| 14842 (H3 = 7 asked) | 26 15 0 7 | 6.76 | 10.53 dB | 10.08 dB | 10.62 dB | 11.19 dB |
| 16889 (H3 = 8 asked) | 25 15 0 8 | 7.66 | 10.42 dB | 9.97 dB | 10.50 dB | not run |

H3 is the code tool's prediction at A = 24.52. The model reads the H3 = 5 rejection 0.07 dB below the transistors at tt (8.65 against 8.72 dB) and 0.1 dB below them at ss_hot (8.22 against 8.3 dB).

H3 = 7 asks for 15.1 units on legs 3 and 5, so the deep code fills that field. A higher H3 asks for more than the field holds, and the code tool then trades Y_B,1 for H3 and lands 10 % off with less rejection, as the last row shows. The field therefore caps the deep code near H3 = 6.8, and the model leaves it 0.08 dB above the 10 dB of the plan at ss_hot. A fifth bit on legs 3 and 5 (16 units) would allow H3 = 7.4 at 4.6 % off in Y_B,1, and about 0.4 dB more rejection by hand, and H3 = 8.4 with leg 0 full at 31 units, about 1.5 dB more. That is a pin change of csb_phase and was not made.

The deep code loads each amplifier output with 1008 uS of legs at tt, against 800 uS for the H3 = 5 code and 208 uS for the H3 = 1 code.

### Deep code on transistors

rx605 runs the deep code with a 205 MHz tone beside the 605 MHz tone and reads the two in eigenmodes 1 and 3 (settling notes). The 605 MHz rejection of the deep code is taken in mode 3 of both the H3 = 1 and the deep transient. The rows are rejection_deep (at least 10 dB), gain_deep (at least 20 dB) and s11_deep (at most -10 dB) in the whole-circuit configuration, with the extracted core. amp_loop opens the loops under all three codes, and pm_dm and pm_cm take the smallest margin of every mode and code. The figures below are those of the deep code alone.

| Figure | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|
| 605 MHz rejection, deep below H3 = 1 | 10.66 dB | 10.26 dB | 10.72 dB | 11.30 dB | rx605 |
| 605 MHz rejection, H3 = 5 below H3 = 1 | 8.72 dB | 8.32 dB | 8.68 dB | 9.16 dB | rx605 |
| Conversion gain at 205 MHz | 31.79 dB | 31.95 dB | 33.17 dB | 31.21 dB | rx605 |
| S11 at 205 MHz | -21.9 dB | -12.6 dB | -21.9 dB | -15.4 dB | rx605 |
| Differential margin, smallest mode | 76.1 deg | 77.9 deg | 75.4 deg | 73.3 deg | amp_loop |
| Common-mode margin, smallest mode | 64.1 deg | 63.8 deg | 61.5 deg | 64.5 deg | amp_loop |
| A at 5 MHz, lag | 24.52, 1.54 deg | 24.17, 1.99 deg | 29.93, 1.49 deg | 26.00, 1.14 deg | amp_gain |
| Swing over the H3 = 5 load's | 0.980 | 0.980 | 0.983 | 0.979 | model_parameters |
| Model's 605 MHz rejection | 10.53 dB | 10.08 dB | 10.62 dB | 11.19 dB | model_parameters and the model |

A scratch copy of csb_ac with the deep code in place of the H3 = 5 code measures Y_B,1 = 2.81 - j2.74 mS and Y_B,3 = 19.5 + j2.29 mS at tt, an H3 of 6.94 against the 6.76 that the code tool predicts (`signoff sim` of that copy at tt, 2026-12-21, schematic, nominal devices only).

rx605 ran as `signoff sim signoff/easel_octet.toml rx605 --corner C` with the deck of 7484801 (2026-12-21), amp_loop and amp_gain the same way at a15ed66, and the parameter benches as `signoff sim model/easel_octet.toml model_parameters --corner C` at b6eb059, with the model run on their parameters in Icarus. The rejection of the deep code is worst at ss_hot, 0.26 dB over the row. Its S11 is worst at ss_hot too, where Rsw is highest (13.9 Ohm), like the H3 = 1 code's (-13.3 dB in rx205). With all three codes the smallest margins at the four corners are 66.7 deg differential (H3 = 1 code, ff_cold) and 61.5 deg common mode (deep code, ss_cold). At the crossing of fast devices, 1.62 V, 85 C and low passives, where A under the deep load is 16.7 (amp_gain), rx605 gives 10.56 dB of deep rejection, 28.5 dB of gain and -14.6 dB of S11 for the deep code (`signoff sim crossings/easel_octet.toml rx605 --corner ff_hot_low_vdd`, 2026-12-21, at 73b2b14). At ff, 1.98 V, -40 C and high passives A under the deep load is 34.8 (amp_gain at that crossing). csb_ac, bb_startup and the other crossings were not run with the deep code.

## Against the earlier fields

The earlier fields gave legs 3 and 5 three bits and leg 6 two bits, on a 36 uS unit. Both columns below use codes chosen from the measured bit conductances, at the same amplifier and the schematic mixer core (RF node 0.77 pF), before the fourth leg-6 bit was added.

| Figure | 36 uS, 5/3/2/2 bits (2ebf89e) | 16 uS, 5/4/2/3 bits (d90bc39) | Run |
|---|---|---|---|
| H3 = 1 code, off in Y_B,1 | 1.1 % | 4.6 % | make codes |
| H3 = 5 code, off in Y_B,1 | 5.8 % | 1.8 % | make codes |
| H3 = 5 code, predicted H3 | 4.59 (8.1 % low) | 5.08 (1.7 % high) | make codes |
| h3_ratio, tt | 4.72 | 5.22 | csb_ac --corner tt |
| h3_ratio, worst of 30 samples | 4.69 | 5.17 | csb_ac --corner tt |
| sign_im_yb1, tt | -1 | -1 | csb_ac --corner tt |
| A under the H3 = 1 and H3 = 5 loads, tt | 24.81, 23.52 | 24.79, 23.23 | amp_gain --corner tt |
| pm_dm and pm_cm, tt | 80.3, 66.2 deg | 78.9, 65.8 deg | amp_loop --corner tt |
| 605 MHz rejection, ss_hot | 6.84 dB | 7.88 dB | rx605 --corner ss_hot |
| Gain and S11 at 205 MHz, tt | 31.82 dB, -26.9 dB | 31.61 dB, -30.5 dB | rx205 --corner tt |

Every run is `signoff sim signoff/easel_octet.toml BENCH --corner C` on the schematic netlists. The wider fields raise the 605 MHz rejection at ss_hot, the worst of the four corners for the earlier fields, by 1 dB and hold every other figure, so they are kept. The other corners were not rerun with the wider fields.
