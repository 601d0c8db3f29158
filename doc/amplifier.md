# Baseband amplifier and bias

bb_amp is a fully differential PMOS-input folded cascode with a Monticelli class-AB output and resistive-sense common-mode feedback. It runs open loop inside the circulant network, so we designed it as a wideband transconductor with a low-impedance output, not as an op amp. Its gain is set by the input pair gm and one resistor per side, and its own poles stay above 300 MHz with the network load.

## Signal path

- The input pair (pfet_01v8_lvt, W=800 L=0.5) carries 0.6 mA per device from a 1.2 mA tail. gm is about 7 mS per device at ss_hot. The bodies sit at vdd, so the body effect lifts the tail by about 0.1 V. The pair then keeps about 0.5 V across it at ff, 85 C, 1.62 V, where its own Vsg falls to 0.33 V and the folding node sits above the input.
- Each drain folds into a sink of nfet_01v8, W=300 L=2, with 0.17 V of res_high_po degeneration. The long channel and the degeneration keep the sinks' thermal and flicker noise below the pair's. The gate of both sinks is cm_in, so the common-mode loop controls the whole sink current.
- lvt NMOS cascodes (W=120 L=0.5, weak inversion) carry the signal to the NMOS output gate. A 200 uA PMOS source feeds the PMOS output gate, and the floating class-AB pair joins the two gates.
- The output devices are common source, 0.4 mA each at rest. A 4.2 kOhm res_high_po from each output back to its NMOS gate closes a local shunt loop around the output stage. The stage then acts as a transimpedance of about that resistor, with an output resistance near 1/gm of the output devices, so the network load hardly moves the gain (A is set by gm of the pair times the resistor, less the current lost at the folding node).

The shunt resistor carries a small DC current, because the NMOS gate sits about 0.25 V above the output. That current is part of the folded branch budget and is taken up by the common-mode loop.

## Class-AB bias

The floating pair (MABP, MABN) needs gate voltages two gate-source drops from a rail. A stack of two lvt PMOS diodes would leave the sink below it with almost no headroom at ss_cold, and a stack of two NMOS diodes fed from a PMOS source fails the same way at the top. Each gate is therefore set by a small servo instead.

- ab_p_bias is the drain of a 20 uA replica of the output PMOS, whose gate is held one Vsg above ab_p_bias by a replica of MABP. The loop settles where the replica output device carries its 20 uA, which holds the output PMOS at 17 times that.
- ab_n_bias is driven by a PMOS follower from the drain of a 20 uA replica of the output NMOS, whose gate is one Vgs below ab_n_bias through a replica of MABN. The follower's pull-up is a resistor, which needs no saturation headroom.

Both servos carry a 0.8 pF MIM capacitor on their high-impedance node, which makes them single-pole loops well below the signal band. The quiescent current of an output device stays between 0.31 and 0.52 mA over the four corners. The output NMOS carries about 60 uA more than the PMOS, which is the DC current of the shunt resistor.

## Common-mode feedback

Two 74 kOhm res_high_po resistors sense the output common mode. Two PMOS followers lift the sense node and vcm by one Vsg, and an NMOS pair with a PMOS mirror load compares them. The error output cm_out rises when the outputs are low, and cm_in drives the sink gates. The top level joins cm_out to cm_in, and a loop bench can open the loop there. The error pair runs at 10 uA and its output sees about 10 pF of sink gates, which is the dominant pole of the common-mode loop. The loop crosses near 25 MHz, well below the poles of the followers and of the output stage.

When the outputs and the inputs start near vdd, the input pair is cut off and the sinks would pull both output gates down and hold the outputs high. The sense node is then far above vcm, cm_out falls to ground, and the sinks turn off entirely. The top sources pull both output gates up and the output NMOS pulls the outputs down. The outputs are back at vcm within 0.5 us, and the inputs follow through the 3 kOhm legs within about 1 us.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | inputs, common mode vcm |
| outp, outn | out | outputs, common mode vcm. outp rises with inp |
| vcm | in | common-mode reference, vdd/4 |
| ibias | inout | PMOS diode to vdd. 20 uA must be drawn out of it |
| cm_out | out | common-mode error output |
| cm_in | in | folding sink gates |
| vdd, vss | supply | |

## Bias block

bias mirrors the bench current to the four amplifiers and makes vcm.

| Port | Direction | Function |
|---|---|---|
| ibias | in | NMOS diode (W=4 L=2). The bench pushes 20 uA into it |
| ib0 to ib3 | out | NMOS mirror drains, each sinks 20 uA from one amplifier's ibias pin |
| vcm | out | vdd/4 from four equal 6.4 kOhm res_high_po segments, 1.9 pF cap_mim_m3_1 bypass |
| vdd, vss | supply | |

The block draws 20 uA for the diode and 70 uA for the divider at 1.8 V. The 80 uA that ib0 to ib3 sink comes from the amplifiers' supply and is counted there. The divider's Thevenin resistance is 4.8 kOhm, so nothing that draws DC current may hang on vcm, in the circuit or in a bench.

## Main device sizes

The schematic carries the reason for every size. The current mirrors share one unit, W=8 L=0.5 per 20 uA with 0.1 V of res_high_po degeneration, so their ratios follow the resistors.

| Devices | Type | W/L (um) | Current |
|---|---|---|---|
| MINP, MINN | pfet_01v8_lvt | 800/0.5 | 0.6 mA |
| MTAIL | pfet_01v8_lvt | 480/0.5 | 1.2 mA |
| MSINKP, MSINKN | nfet_01v8, 0.17 V degeneration | 300/2 | 0.75 mA |
| MCASP, MCASN | nfet_01v8_lvt | 120/0.5 | 0.15 mA |
| MTOPP, MTOPN | pfet_01v8_lvt | 80/0.5 | 0.2 mA |
| MABPP, MABPN | pfet_01v8_lvt | 40/0.35 | 0.1 mA |
| MABNP, MABNN | nfet_01v8_lvt | 40/0.5 | 0.1 mA |
| MOUTPP, MOUTPN | pfet_01v8_lvt | 150/0.42 | 0.4 mA |
| MOUTNP, MOUTNN | nfet_01v8_lvt | 30/0.25 | 0.4 mA |
| RFBP, RFBN | res_high_po | 1.41/17.5 | 4.2 kOhm |
| RSENSEP, RSENSEN | res_high_po | 0.69/160 | 74 kOhm |

## Headroom at ss_cold, 1.62 V

Operating point of the amp_gain bench at ss_cold (vcm 0.405 V). Spare is Vds less Vdsat as ngspice reports them.

| Stack | Device | Vds (V) | Vdsat (V) | Spare (V) |
|---|---|---|---|---|
| input | MTAIL (plus 0.1 V degeneration) | 0.41 | 0.15 | 0.27 |
| input | MINP | 0.63 | 0.08 | 0.55 |
| input | MSINKP (plus 0.17 V degeneration) | 0.29 | 0.14 | 0.15 |
| output branch | MTOPP (plus 0.1 V degeneration) | 0.51 | 0.15 | 0.36 |
| output branch | MABPP | 0.24 | 0.13 | 0.12 |
| output branch | MABNP | 0.25 | 0.08 | 0.16 |
| output branch | MCASP | 0.29 | 0.06 | 0.23 |
| output branch | MSINKP | 0.29 | 0.14 | 0.15 |
| output | MOUTNP | 0.40 | 0.10 | 0.29 |
| output | MOUTPP | 1.22 | 0.07 | 1.15 |
| CMFB | MFOLS (plus 0.1 V degeneration) | 0.41 | 0.15 | 0.26 |
| CMFB | MERRT | 0.33 | 0.19 | 0.14 |
| CMFB | MLOADS | 0.62 | 0.21 | 0.41 |
| cascode bias | MCBP (plus 0.1 V degeneration) | 0.38 | 0.15 | 0.23 |
| AB PMOS servo | MREPABP | 0.25 | 0.13 | 0.12 |
| AB PMOS servo | MSRVPN | 0.30 | 0.19 | 0.10 |
| AB NMOS servo | MREPABN | 0.19 | 0.08 | 0.11 |
| AB NMOS servo | MSRVNP (plus 0.1 V degeneration) | 0.74 | 0.14 | 0.60 |

Every device keeps at least 0.10 V. The tightest are the 20 uA sink of the PMOS servo (MSRVPN) and the floating devices with their replicas.

## Output swing under the heaviest code

The H3 = 5 code loads each output with 800 uS of legs, 1.25 kOhm, against the 1.5 kOhm of the plan's swing figure. A DC sweep of the differential input of one amplifier at ss_cold, 1.62 V, with its two loads returned to vcm (scratch deck from amp_gain, 2026-12-20) gives:

| Load per side | Small-signal gain | Differential output at 90 % of the gain | Largest differential output |
|---|---|---|---|
| 1.25 kOhm | 30.6 | ±0.478 V | ±0.696 V |
| 1.5 kOhm | 31.0 | ±0.484 V | ±0.705 V |

The output stage runs out of voltage, not current, so the heavier load costs about 1 % of the swing. The outputs reach ±0.35 V around their common mode of 0.40 V, and stay within 10 % of the small-signal gain to ±0.24 V.

The deep code is now the heaviest, 1008 uS of legs per output at tt (0.99 kOhm). benches/amp_swing.sp sweeps one amplifier under each code's load, and the model bench reads the swing as half the span of the differential DC transfer. Under the deep load the swing stays within 2.1 % of the swing under the H3 = 5 load at every corner, against the 10 % of the plan (own row amp_swing_deep, `swing_deep_ratio`). From `signoff sim model/easel_octet.toml model_parameters --corner C` on 2026-12-21 at b6eb059:

| Corner | H3 = 5 load | Deep load | Ratio |
|---|---|---|---|
| tt | 0.747 V | 0.731 V | 0.980 |
| ss_hot | 0.677 V | 0.664 V | 0.980 |
| ss_cold | 0.699 V | 0.687 V | 0.983 |
| ff_cold | 0.775 V | 0.760 V | 0.979 |

## Bench stand-ins

The AC benches stand in for the mixer and the network with passive parts that carry no DC current. On the chip Cac blocks DC and the amplifier inputs are gates, so the baseband nodes settle where the amplifiers and the network put them, and the benches must leave them there.

- In amp_loop and csb_ac the eight 480 ohm mixer resistors meet at a node standing for the RF node, which returns to ground through a Cac of the kit's cap_mim_m3_1 (55 units). Every bi node carries a CB of 33 units, as in the core. The differential modes see 480 ohm, and the common mode 480 ohm plus eight times the reactance of Cac.
- In amp_gain and amp_noise the two loads of an amplifier meet at a node returned through a CB alone.
- No controlled source sits between vcm and a stand-in.

The operating points agree with the whole receiver. The rx205 levels are means over 400 to 600 ns of a run at tt with the RF node started at the baseband level and every bi node saved for this comparison (2026-12-20). The bench levels are the operating points of amp_loop (H3 = 1 code) and csb_ac at tt, equal to 0.1 mV. The last column is amp_loop at commit 3983c90, when the stand-ins returned to an ideal buffered copy of vcm.

| Node | rx205 (V) | amp_loop, csb_ac (V) | buffered return (V) |
|---|---|---|---|
| bi0 to bi7 | 0.4573 to 0.4577 | 0.4574 | 0.4507 |
| bb_p, bb_n (bo) | 0.4565 to 0.4583 | 0.4574 | 0.4574 |
| vcm | 0.4500 | 0.4500 | 0.4500 |

Removing the buffer moved the AC figures by little, as these runs of `signoff sim signoff/easel_octet.toml amp_loop csb_ac amp_gain amp_noise --corner tt --samples 0` show (before at commit 3983c90, after on 2026-12-20):

| Figure | buffered return | no DC return |
|---|---|---|
| amp_loop pm_dm_deg, smallest | 80.307 | 80.326 |
| amp_loop pm_cm_deg, smallest | 66.175 | 66.358 |
| csb_ac h3_ratio | 4.7213 | 4.7205 |
| amp_gain a_h3_1 (V/V) | 24.814 | 24.809 |
| amp_gain a_h3_5 (V/V) | 23.523 | 23.502 |
| amp_noise vn_nv (nV/rtHz) | 2.7018 | 2.7018 |

## Measured figures

All figures are from the xschem netlist of bb_amp and bias (schematic, junction areas from the kit's symbols), run with `signoff sim signoff/easel_octet.toml BENCH --corner C` on 2026-12-21, with the amplifier, bias and codes unchanged since commit 349096a. The loads are the network conductances of spice/csb_codes.spice (H3 = 1: 208 uS, H3 = 5: 800 uS per output) with 0.5 pF per output.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| amp_gain a_h3_1 (V/V) | 26.9 | 27.0 | 32.5 | 27.9 |
| amp_gain a_h3_5 (V/V) | 25.1 | 24.9 | 30.6 | 26.5 |
| amp_gain lag_h3_1_deg | 1.17 | 1.47 | 1.11 | 0.90 |
| amp_gain lag_h3_5_deg | 1.45 | 1.86 | 1.40 | 1.08 |
| amp_gain load_ratio | 1.071 | 1.088 | 1.064 | 1.055 |
| amp_gain pole_mhz | 361 | 275 | 376 | 493 |
| amp_gain a_deep (V/V) | 24.5 | 24.2 | 29.9 | 26.0 |
| amp_gain lag_deep_deg | 1.54 | 1.99 | 1.49 | 1.14 |
| amp_gain pole_deep_mhz | 330 | 247 | 344 | 460 |
| amp_gain idd_ma | 2.52 | 2.39 | 2.16 | 2.66 |
| amp_noise vn_nv (nV/rtHz) | | 2.95 | | |
| amp_startup cm_error_mv | 7.5 | 2.0 | 3.5 | 12.1 |

amp_startup prints one figure for each of its two cases (nodes released from vdd, supply ramped from 0), and the two agree to the printed digit at every corner. In the fresh-clone run at 349096a amp_loop gave its smallest margins as 66.7 degrees differential at ff_cold and 62.5 degrees common mode at ss_cold.

pole_mhz is the frequency where the gain under the H3 = 5 load has fallen 3 dB below its 5 MHz value, and pole_deep_mhz the same under the deep load. The deep rows come from `signoff sim signoff/easel_octet.toml amp_gain --corner C` on 2026-12-21 at a15ed66. Under the deep load the pole at ss_hot is 247 MHz, 3 MHz under the 250 MHz of the plan, while the lag there stays at 1.99 deg. The start-up error is the settled common-mode offset of the loop.

## Limits and open points

- The supply current is 2.52 mA at tt and 2.66 mA at ff_cold (amp_gain idd_ma above). It is under the 3 mA limit and, at ff_cold, over the 2.5 mA target.
- The gain follows gm of the input pair times a poly resistor. The sign-off corners pair hot with high resistance and cold with low, which nearly cancels. At ff, 1.62 V, 85 C the output PMOS of 200/0.35 um needed so little gate drive that the top sources left saturation, and A fell to 14.8 and 13.1. With the bodies of the input pair at vdd and a 150/0.42 output PMOS, A there is 19.1 and 17.3 with low resistors and 24.8 and 21.8 with high ones (`signoff sim crossings/easel_octet.toml amp_gain --corner ff_hot_low_vdd`, 2026-12-20). The low-resistor case stays below the 20 V/V floor and is the pending row amp_gain_hot_low_supply. A bias whose gm tracks a res_high_po would remove the spread and is not built.
- The loop margins belong to amp_loop, which runs the four amplifiers in the network at the heaviest code. The smallest margins over both codes and every mode are given under Measured figures. The common-mode margin was 51.7 degrees at ss_cold with the error pair at 20 uA (a run of an earlier circuit, not kept), which is why it runs at 10 uA.
