# easel-octet datasheet

easel-octet is an eight-phase passive mixer-first receiver front end for the 200 MHz band on SKY130 at 1.8 V. The antenna drives eight nfet_01v8 switches through an on-chip coupling capacitor, with no LNA ahead of them. Each switch joins the RF node to its own 60 pF baseband capacitor for one eighth of the 5 ns LO period. Four fully differential class-AB amplifiers and a circulant network of switched poly-resistor legs around them set the input match and the baseband gain. The termination that the mixer presents at LO harmonic k is the k-th DFT eigenvalue of the circulant, so the network code that matches the input at 200 MHz can also lower conversion at 600 MHz, in place of feed-forward harmonic recombination.

Three codes are supported. The H3 = 1 code gives the match and the gain. The H3 = 5 code keeps the match and raises the third-harmonic termination five times, which lowers conversion of a 605 MHz tone by more than 5 dB. The deep code raises it about seven times and lowers that conversion by at least 10 dB, at the cost of the heaviest load on the amplifiers. A small SPI controller, csb_ctrl, selects one of them.

```
 clk_in 800 MHz ──> clk_split ──> lo_ring ──lo0..lo7──> lo_predriver ──lob0..lob7──┐
                                                                                   v
 rf_in ─────────────────────────────────────────────────> mixer_core ──bi0..bi7──┐
                                                                                 v
                                            ┌──────────── bb_amp x4 <────────────┤
                                            v                                    │
                          bo0..bo7 ──> csb_network (code0..code14) ──────────────┘
                             └──> bb_p0..3, bb_n0..3
 spi, clk 50 MHz ──> csb_ctrl ──> code0..code14
```

## Pins

| Pin | Direction | Level or range | Function |
|---|---|---|---|
| rf_in | input | 50 ohm source, AC-coupled on chip (Cac, 55 pF) | RF input, 185 to 225 MHz over the clk_in range, the LO plus 5 MHz |
| clk_in | input | 0 to vdd square wave, 720 to 880 MHz, 50 ps edges | LO reference, divided by four in the pulse ring |
| ibias | input | 20 uA into the pin | bias reference for the amplifiers and vcm |
| code0 to code14 | input | CMOS, 0 or vdd, static | network code, driven by csb_ctrl |
| bb_p0 to bb_p3, bb_n0 to bb_n3 | output | common mode vdd/4, up to 0.2 pF each | differential baseband outputs, 45 degrees apart |
| vdd | supply | 1.62 to 1.98 V | one supply for every block |
| vss | ground | 0 V | |

Output pair j carries bb_p[j] - bb_n[j]. For a tone above the LO, pair j leads pair 0 by j x 45 degrees.

The receiver tunes with its clock, and the LO is a quarter of clk_in. The clk_in range is that of `make lo-range` at commit 23129e1 (LO tuning range), which runs rx205 (at reltol = 1e-4), rx605, lo_phase and lo_startup at clk_in of 720 and 880 MHz at every corner with the tones 5 MHz above the LO and its third harmonic. Every row of those benches holds there, so gain, S11 of the H3 = 1 and deep codes, both 605 MHz rejections and the clock's own rows hold from 180 to 220 MHz of LO. The rf_in range is that LO range plus the 5 MHz IF. The model holds over its whole sweep from 150 to 260 MHz of LO at every corner (`make lo` at commit 4c2ade7, Model: LO tuning). At the edges its S11 is 2.4 to 12.6 dB lower than that of the transistors at tt, ss_hot and ss_cold and 2.4 to 2.8 dB higher at ff_cold, and at ss_hot it rises by 0.4 dB from 180 to 220 MHz of LO where the transistors rise by 0.5 dB, so the wider range is not claimed. No transistor run was made outside 720 to 880 MHz of clk_in.

At one LO setting the band is narrower. At 200 MHz the model sweep of `make s11` at commit ef6d453 (Model: S11 and conversion) puts S11 at or below -10 dB from 199 to 211 MHz at tt and from 202 to 209 MHz at every corner with both codes.

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| clk_in frequency | 720 | 800 | 880 | MHz |
| LO frequency | 180 | 200 | 220 | MHz |
| RF input frequency, LO plus 5 MHz | 185 | 205 | 225 | MHz |
| Bias current into ibias | | 20 | | uA |
| Baseband load per output | | 0.2 | | pF |
| csb_ctrl clock | | 50 | | MHz |

The clk_in, LO and RF limits come from `make lo-range` at commit 23129e1. Process corners tt, ss and ff, with poly resistors and MIM capacitors at their low and high corners, are covered as listed under Characterization. Nothing is trimmed.

## Electrical characteristics

Every figure in this table comes from {run}. The minimum and maximum are taken over the four corners tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 85 C, high passives), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_cold (ff, 1.98 V, -40 C, low passives), or over 30 mismatch samples at tt where the row says so. Typical is the tt value, or the mean of the samples, and is left blank where a row gives several values at tt (one for each loop, start-up case or clock phase). The phase margins give the smallest margin only, because a loop whose gain never reaches 0 dB counts as 180 degrees. Source names the netlist and the testbench. "Extracted" means that the drawn blocks (mixer_core, bb_amp and csb_phase) are simulated with their extracted capacitance inside the transistor circuit, with every other block as its schematic and the LO path with estimated wire loads.

| Parameter | Conditions | Minimum | Typical | Maximum | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain | 205 MHz tone, H3 = 1 code, 5 MHz output, from half the source EMF to the weakest of the four differential outputs | {min:gain} | {typ:gain} | {max:gain} | dB | at least 20 | extracted, rx205 |
| S11 | 205 MHz, H3 = 1 code | {min:s11} | {typ:s11} | {max:s11} | dB | at most -10 | extracted, rx205 |
| 605 MHz rejection | conversion of a 605 MHz tone, H3 = 5 code below H3 = 1 code | {min:h3_rejection} | {typ:h3_rejection} | {max:h3_rejection} | dB | at least 5 | extracted, rx605 |
| 605 MHz rejection, deep code | conversion of a 605 MHz tone, deep code below H3 = 1 code | {min:rejection_deep} | {typ:rejection_deep} | {max:rejection_deep} | dB | at least 10 | extracted, rx605 |
| Conversion gain, deep code | 205 MHz tone beside the 605 MHz tone, read in its own eigenmode | {min:gain_deep} | {typ:gain_deep} | {max:gain_deep} | dB | at least 20 | extracted, rx605 |
| S11, deep code | 205 MHz | {min:s11_deep} | {typ:s11_deep} | {max:s11_deep} | dB | at most -10 | extracted, rx605 |
| Phase sequence error | largest departure of the four output phase steps from 45 degrees | {min:function} | {typ:function} | {max:function} | deg | at most 5 | extracted, rx205 |
| Total power | whole circuit, tt only | | {typ:power} | | mW | at most 28 | extracted, rx205 |
| Output HD2 | 5 MHz output, worst of the four pairs, default tolerance | {min:baseband_hd2} | {typ:baseband_hd2} | {max:baseband_hd2} | dBc | at most -35 | extracted, rx205 |
| Output HD3 | 5 MHz output, worst of the four pairs, default tolerance | {min:baseband_hd3} | {typ:baseband_hd3} | {max:baseband_hd3} | dBc | at most -35 | extracted, rx205 |
| Model against transistors | conversion gain at 205 MHz, magnitude of the difference | {min:model_agreement} | {typ:model_agreement} | {max:model_agreement} | dB | at most 1 | model and extracted, model bench |
| Noise figure (estimate) | from .noise through the harmonic LTI model | {min:nf} | {typ:nf} | {max:nf} | dB | at most 10 (stretch) | model, model bench |
| H3 ratio | H3 = 5 code, 30 mismatch samples at tt | {min:h3_ratio} | {typ:h3_ratio} | {max:h3_ratio} | | at least 4 | extracted, csb_ac |
| H3 ratio over corners | H3 = 5 code, every corner, no mismatch | {min:h3_ratio_corners} | {typ:h3_ratio_corners} | {max:h3_ratio_corners} | | at least 4 | extracted, csb_ac |
| Differential loop phase margin | every code, every eigenmode, LO running (mixer as 480 ohm on each baseband node) | {min:pm_dm} | | | deg | at least 55 | extracted, amp_loop |
| Common-mode loop phase margin | every code, every eigenmode, LO running (mixer as 480 ohm on each baseband node) | {min:pm_cm} | | | deg | at least 55 | extracted, amp_loop |
| Amplifier input noise | 5 MHz, differential, ss_hot only | | | {max:noise} | nV/rtHz | at most 4 | extracted amplifier, amp_noise |
| Amplifier gain | 5 MHz, under the H3 = 1 load | {min:amp_gain_h3_1} | {typ:amp_gain_h3_1} | {max:amp_gain_h3_1} | V/V | 20 to 35 | extracted amplifier, amp_gain |
| Amplifier gain | 5 MHz, under the H3 = 5 load | {min:amp_gain_h3_5} | {typ:amp_gain_h3_5} | {max:amp_gain_h3_5} | V/V | 20 to 35 | extracted amplifier, amp_gain |
| Amplifier gain | 5 MHz, under the deep load | {min:amp_gain_deep} | {typ:amp_gain_deep} | {max:amp_gain_deep} | V/V | 20 to 35 | extracted amplifier, amp_gain |
| Amplifier output swing | under the deep load over under the H3 = 5 load | {min:amp_swing_deep} | {typ:amp_swing_deep} | {max:amp_swing_deep} | | at least 0.9 | extracted amplifier, model bench |
| Code bit weights | worst bit against its binary weight times bit 0 | {min:code_weights} | {typ:code_weights} | {max:code_weights} | % | at most 2 | extracted phase, csb_legs |
| Switch resistance | gate at vdd, source at vcm | {min:switch_resistance} | {typ:switch_resistance} | {max:switch_resistance} | ohm | at most 15 | extracted core, mixer_ron |
| Switch gate overlap | negative is a gap between adjacent phases | {min:gate_overlap} | {typ:gate_overlap} | {max:gate_overlap} | ps | at most 0 | extracted core, lo_phase |
| Switch gate gap | smallest overlap of the eight phase changes, so the widest gap | {min:gate_gap} | {typ:gate_gap} | {max:gate_gap} | ps | at least -20 | extracted core, lo_phase |
| Clock skew | clk_p against clk_n at the ring | {min:clock_skew} | {typ:clock_skew} | {max:clock_skew} | ps | at most 20 | schematic, lo_phase |
| Clock duty | clk_p and clk_n | {min:clock_duty} | | {max:clock_duty} | % | 47 to 53 | schematic, lo_phase |
| LO emission below 1 GHz | largest line at rf_in into the 50 ohm source, no RF tone | {min:emission_below_1ghz} | {typ:emission_below_1ghz} | {max:emission_below_1ghz} | dBm | at most -57 | extracted core, lo_emission |
| LO emission from 1 to 6.4 GHz | largest line at rf_in into the 50 ohm source, no RF tone | {min:emission_above_1ghz} | {typ:emission_above_1ghz} | {max:emission_above_1ghz} | dBm | at most -47, goal -57 | extracted core, lo_emission |
| Pulses in the ring after power-up | every starting state, with the clock held or already running, and a supply ramp | {min:startup} | {typ:startup} | {max:startup} | | exactly 1 | extracted core as load, lo_startup |
| State of a transparent register cleared | even register set beside a held odd one | {min:startup_even_cleared} | {typ:startup_even_cleared} | {max:startup_even_cleared} | ps | at most 625 | extracted core as load, lo_startup |
| Baseband common-mode error after power-up | | {min:bb_startup} | | {max:bb_startup} | mV | at most 50 | extracted, bb_startup |
| Amplifier common-mode error after power-up | one amplifier | {min:amp_startup} | | {max:amp_startup} | mV | at most 50 | extracted amplifier, amp_startup |
| csb_ctrl setup slack | slow and fast Liberty corners, 5 % derate | {min:flow_setup} | | | ns | at least 0 | routed csb_ctrl, flow |
| csb_ctrl hold slack | slow and fast Liberty corners, 5 % derate | {min:flow_hold} | | | ns | at least 0 | routed csb_ctrl, flow |

With the LO stopped (every switch off, as before the clock arrives) the differential margin is below 55 degrees under every code: 41.4 to 41.7 degrees under H3 = 1, 46.5 to 47.9 under H3 = 5 and 47.1 to 49.0 under the deep code over the four corners, and the loops stay stable (copies of the amp_loop decks of the sign-off run at 47eca7f with the eight 480 ohm stand-ins opened, 2026-12-22).

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise of the amplifiers and the network is taken from .noise and carried through the harmonic LTI model.

## Baseband outputs

Beside the 5 MHz tone, each output pair carries ripple of the 200 MHz LO, an offset and the harmonics of the tone, around a common mode near vdd/4. The table gives them with the 205 MHz tone of 10 mV EMF and the H3 = 1 code (about 0.2 V differential at 5 MHz), from `make outputs` at commit 13f73a2, on the circuits of d56e689 with every drawn block extracted, which runs `signoff sim outputs/easel_octet.toml rx205 --corner CORNER` at each corner with `reltol=1e-4` (Output notes, which also give each pair). The runs carry no device mismatch, so the offsets leave out the mismatch offset of a real chip, which is far larger. Each figure is read on bb_p[j] - bb_n[j], or on their mean for the common mode, over one IF period from 125 to 325 ns, which holds 40 LO periods. The ripple is the amplitude of the 200 MHz component, the offset is the mean, and HD2 and HD3 are the 10 and 15 MHz components against the 5 MHz tone. The worst of the four pairs is given. No limit applies to these figures.

| Figure | tt | ss_hot | ss_cold | ff_cold | Unit |
|---|---|---|---|---|---|
| LO ripple at 200 MHz, largest pair | 24.65 | 13.22 | 18.73 | 40.38 | mV |
| Offset, largest magnitude | 0.73 | 0.67 | 0.64 | 1.11 | mV |
| Common mode, every pair | 0.468 | 0.417 | 0.408 | 0.518 | V |
| HD2, worst pair | -64.9 | -67.9 | -71.8 | -61.9 | dBc |
| HD3, worst pair | -63.7 | -61.2 | -60.3 | -61.0 | dBc |

The tighter tolerance is needed because at the default reltol of 1e-3 the numerical residual of the transient can read as HD2 and HD3 near -45 dBc at ss_cold and ff_cold (-47.4 dBc in the sign-off run at 5f523be), and the rows baseband_hd2 and baseband_hd3 of the table above run at that tolerance; the residual changes from run to run with the time steps taken. An earlier run of the same target at 391eeca, with bare lead capacitors in the amplifier, found the receiver oscillating near 270 MHz at ss_cold. The lead capacitors now have 20 kOhm in series (amplifier notes, Lead network and the drawn load), and the rows at -35 dBc fail on such an oscillation.

## LO emission

With no RF tone, each of the eight phase changes of an LO period puts a glitch on rf_in, so the receiver emits lines at multiples of 1.6 GHz into the antenna, and weaker ones at the other multiples of the 200 MHz LO from the small differences between phases. The table gives the lines into the 50 ohm source with the H3 = 1 code from lo_emission (the LO path and the extracted core, with a res_high_po stand-in for the baseband at each bi node) in the sign-off run `signoff run -j 4 signoff/easel_octet.toml` at commit 47eca7f. The largest line below 1 GHz is the 800 MHz line, except at tt, where the 600 MHz line is the largest at -80.1 dBm. The whole receiver at tt gives the 1.6 and 3.2 GHz lines within 0.18 dB of this bench (`make emission-receiver` at c153e71, LO emission notes).

| Line | tt | ss_hot | ss_cold | ff_cold | Limit | Unit |
|---|---|---|---|---|---|---|
| 0.8 GHz | -82.5 | -72.0 | -71.0 | -64.1 | at most -57 | dBm |
| 1.6 GHz | -47.0 | -48.3 | -47.2 | -44.5 | at most -47, goal -57 | dBm |
| 3.2 GHz | -45.4 | -47.4 | -46.5 | -43.4 | at most -47, goal -57 | dBm |
| 4.8 GHz | -46.0 | -50.6 | -49.1 | -43.2 | at most -47, goal -57 | dBm |
| 6.4 GHz | -48.6 | -55.6 | -52.8 | -43.9 | at most -47, goal -57 | dBm |

The gap between adjacent switch gates is held within 0 to 20 ps at every corner (gate_gap), which lowered the lines above 1 GHz by 1.3 to 10.6 dB. They remain above -47 dBm except at ss_hot, and the row is recorded as out of reach (Open items).

## Amplifier gain and the bias current

The amplifier gain is A = gm R_FB (1 - loss), where gm is that of the input pair, which runs in moderate inversion at the bench current, and R_FB is a res_high_po shunt resistor. With the constant 20 uA into ibias that the characterization uses, A under the H3 = 1 load spans 19.9 to 37.1 over the five crossings of the specification's ranges, and 17.9 to 35.0 under the other loads (crossing notes). Most of that span follows the poly resistance, and less of it the temperature: A rises by 34 % from low to high passives at ff, 1.62 V, 85 C, and by 8 % from 85 C to -40 C at ss, 1.62 V, low passives.

A bench current that tracks the poly resistance holds A inside 20 to 35. The table gives A at each crossing under three laws of the bias current, from `signoff sim crossings/easel_octet.toml amp_gain --corner CROSSING --samples 0 --at ibias_ua=20,PTAT,POLY -j 1` at commit 66eee21, with PTAT and POLY the two currents of that crossing given in the table. The current inversely proportional to the poly resistance is 20 uA divided by the kit's sheet-resistance factor of res_high_po at that corner (0.862 low, 1.138 high), as a fixed voltage across an on-chip res_high_po would give. The PTAT current is 20 uA at 27 C.

| Crossing | Constant 20 uA, A (H3 = 1, H3 = 5, deep) | PTAT current | PTAT, A | Inverse of poly resistance, current | Inverse of poly resistance, A |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, low passives (ss_cold_low_rc) | 21.5, 20.1, 19.7 | 15.54 uA | 16.1, 15.0, 14.6 | 23.2 uA | 25.0, 23.5, 23.0 |
| ss, 1.62 V, 85 C, low passives (ss_hot_low_rc) | 19.9, 18.4, 17.9 | 23.86 uA | 23.3, 21.6, 21.1 | 23.2 uA | 22.7, 21.1, 20.5 |
| ff, 1.62 V, 85 C, low passives (ff_hot_low_vdd) | 21.3, 19.6, 19.1 | 23.86 uA | 24.5, 22.6, 22.0 | 23.2 uA | 23.9, 22.1, 21.5 |
| ff, 1.62 V, 85 C, high passives (ff_hot_low_vdd_high_rc) | 28.6, 26.1, 25.3 | 23.86 uA | 32.6, 29.8, 28.9 | 17.57 uA | 25.8, 23.5, 22.8 |
| ff, 1.98 V, -40 C, high passives (ff_cold_high_rc) | 37.1, 35.0, 34.3 | 15.54 uA | 30.0, 28.1, 27.6 | 17.57 uA | 33.3, 31.3, 30.7 |

A PTAT current over-corrects at the cold end, because the pair is not deep enough in weak inversion for gm to follow 1/VT. The amplifier current follows the bias current in proportion (2.56 mA a channel at tt with 20 uA), so a higher current also raises the total power.

## Network codes

| Mode | Code (decimal) | H3 | Use |
|---|---|---|---|
| 0 | 14342 | 1 | match and gain at 200 MHz, selected at reset |
| 1 | 14709 | 5 | match with 605 MHz rejection |
| 2 | 14842 | 7 | match with deep 605 MHz rejection, heaviest load |

The codes are generated by tools/csb_code.tcl from the design equations of Reconfigurable Passive Mixer-First Receivers (Section 2.4.2), with the amplifier gain measured under each code's own load and every code bit's conductance measured on the network (code notes). No other code is benched, so csb_ctrl accepts no raw code.

## Control interface

csb_ctrl is a 4-wire SPI slave clocked by the 50 MHz control clock. It holds the mode and drives code0 to code14 from registers. Reset (rst_n low) selects mode 0 at once, before the first clock edge.

| Pin | Direction | Function |
|---|---|---|
| clk | input | 50 MHz control clock, samples every SPI input |
| rst_n | input | reset, active low, released on a clk edge inside |
| spi_sclk, spi_csn, spi_mosi | input | SPI mode 0, MSB first |
| spi_miso | output | status byte, low while spi_csn is high |
| code[14:0] | output | to code0 to code14 |

A frame is one byte while spi_csn is low: bit 7 selects a write (1) or a read (0), bits 6 to 4 must be 0, and bits 3 to 0 carry the mode. Every frame returns the status byte {refused, 000, mode in force}. A write of a known mode changes the code when spi_csn rises. A write of an unknown mode, a frame of any other length or with a reserved bit set is refused, keeps the code in force and sets the refused flag, which the next read (8'h00) reports and clears. Typical use is 8'h81 for H3 = 5, 8'h82 for the deep code, 8'h80 for H3 = 1, and 8'h00 to read back.

sclk high and low times, spi_csn set-up and hold around sclk and the spi_csn high time between frames must each be at least four clk periods (80 ns), so sclk is at most 6.25 MHz. The code moves three clk periods after spi_csn rises.

The block goes through the stock OpenROAD flow on sky130hd (160 cells with 40 flops, 75 x 75 um die, flow notes), routed with no violation, and is timed at the kit's slow and fast Liberty corners with a 5 % derate. Its slacks are in the table above.

## Plots

S11 from 100 to 300 MHz for both codes, from the model with block parameters at each corner (`make s11`):

![S11 from the model](model_s11.png)

Conversion gain against RF frequency for both codes, from the model:

![Conversion gain from the model](model_conversion.png)

S11 and gain of the H3 = 1 code against the LO, with the wanted tone 5 MHz above it, from the model at each corner (`make lo` at commit 4c2ade7), with the transistor runs of `make lo-range` at commit b9fce3d as points at the two edges:

![LO tuning from the model and the transistors](model_lo.png)

Gain compression of a 205 MHz tone against a blocker, from the model, whose only nonlinearity is the amplifier output with its swing and knee measured at each corner (`make blocker`), with the whole receiver at tt as points (`make blocker-tran`). The 1 dB points at 607.5 MHz, in dBm available from the 50 Ohm source, are:

| Corner | Code | Model | Transistors |
|---|---|---|---|
| tt | H3 = 1 | -18.8 | -18.8 |
| tt | H3 = 5 | -11.8 | -12.1 |
| tt | deep | -10.2 | -10.6 |
| ss_hot | H3 = 1 | -18.9 | -19.2 |
| ss_hot | H3 = 5 | -12.5 | -13.0 |
| ss_hot | deep | -11.0 | -11.6 |

The model figures come from `make blocker` and the transistor figures from `make blocker-tran` at 4300867, both on 2026-12-21 (blocker notes). The transistor runs keep the 10 mV wanted tone of rx205, about 0.2 V at the outputs, while the model takes the wanted tone as small, and ss_cold and ff_cold were not run on transistors. The model puts the 220 MHz blocker's 1 dB point between -23.0 and -20.0 dBm over the four corners, which no transistor run checks.

![Blocker compression from the model](model_blocker.png)

Eigenmode loop gains of the amplifiers under the deep code, the heaviest load, at ff_cold, from the amp_loop bench of {run} (`make plots`):

![Eigenmode loop gains](loopgain.png)

The drawn mixer core, 400 x 892 um (`make layout-png`):

![mixer_core layout](mixer_core_layout.png)

## Open items

These figures are not met. Each stands in signoff/pending, which CI prints, with its reason.

- The amplifier gain under the H3 = 5 load is 19.6 at ff, 1.62 V, 85 C with low passives, against the 20 of the plan, and 18.4 at ss, 1.62 V, 85 C with low passives. With the constant bench current the gain follows the poly resistance (section Amplifier gain and the bias current), and the row is recorded as out of reach with four attempts. The binding rows hold at both crossings.
- The amplifier gain at ff, 1.98 V, -40 C with high passives is 37.1 under the H3 = 1 load, above the 35 of the plan. The binding rows hold there too.
- The H3 = 5 and deep codes land 4.5 % and 4.8 % off their design value of Y_B,1, against the 3 % of the plan. S11 holds at every corner with every code.
- With no RF tone the LO puts lines at multiples of 1.6 GHz on rf_in into the 50 ohm source of -45.4 dBm at tt, -47.4 dBm at ss_hot, -46.5 dBm at ss_cold and -43.2 dBm at ff_cold, against -47 dBm from 1 to 6.4 GHz (lo_emission in the sign-off run at 47eca7f). The gap between adjacent switch gates is held within 0 to 20 ps at every corner, which lowered these lines by 1.3 to 10.6 dB. Faster edges and dummy switches on the RF node did not lower them further, and the row is recorded as out of reach with three attempts. The lines below 1 GHz meet their -57 dBm at every corner.
