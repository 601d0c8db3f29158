# Baseband amplifier and bias

bb_amp is a fully differential PMOS-input folded cascode with a Monticelli class-AB output and resistive-sense common-mode feedback. It runs open loop inside the circulant network, so we designed it as a wideband transconductor with a low-impedance output, not as an op amp. Its gain is set by the input pair gm and one resistor per side, and its own poles stay above 200 MHz with the network load.

## Signal path

- The input pair (pfet_01v8_lvt, W=2400 L=0.5) carries 0.6 mA per device from a 1.2 mA tail. It runs close to weak inversion, and gm is about 8.6 mS per device at ss_hot. The bodies sit at vdd, so the body effect lifts the tail by about 0.1 V. The pair then keeps at least 0.37 V across it at ff, 85 C, 1.62 V, 0.27 V above its Vdsat, although the folding node sits near the input there.
- Each drain folds into a sink of nfet_01v8, W=1200 L=1, with 0.18 V of res_high_po degeneration at tt. The large gate area and the degeneration keep the sinks' thermal and flicker noise below the pair's. The gate of both sinks is cm_in, so the common-mode loop controls the whole sink current.
- lvt NMOS cascodes (W=120 L=0.25, weak inversion) carry the signal to the NMOS output gate. A 190 uA PMOS source feeds the PMOS output gate, and the floating class-AB pair joins the two gates.
- The output devices are common source, 0.4 mA each at rest. A 3.5 kOhm res_high_po from each output back to its NMOS gate closes a local shunt loop around the output stage. The stage then acts as a transimpedance of about that resistor, with an output resistance near 1/gm of the output devices, so the network load hardly moves the gain (A is set by gm of the pair times the resistor, less the current lost at the folding node).

The shunt resistor carries a small DC current, because the NMOS gate sits about 0.25 V above the output. That current is part of the folded branch budget and is taken up by the common-mode loop.

## Class-AB bias

The floating pair (MABP, MABN) needs gate voltages two gate-source drops from a rail. A stack of two lvt PMOS diodes would leave the sink below it with almost no headroom at ss_cold, and a stack of two NMOS diodes fed from a PMOS source fails the same way at the top. Each gate is therefore set by a small servo instead.

- ab_p_bias is the drain of a 20 uA replica of the output PMOS, whose gate is held one Vsg above ab_p_bias by a replica of MABP. The loop settles where the replica output device carries its 20 uA, which holds the output PMOS at 17 times that.
- ab_n_bias is driven by a PMOS follower from the drain of a 20 uA replica of the output NMOS, whose gate is one Vgs below ab_n_bias through a replica of MABN. The follower's pull-up is a resistor, which needs no saturation headroom.

Both servos carry a 0.8 pF MIM capacitor on their high-impedance node, which makes them single-pole loops well below the signal band. The quiescent current of an output device stays between 0.27 mA (PMOS at ss_cold) and 0.49 mA (NMOS at ff_cold). At tt the output PMOS rests at 0.38 mA and the NMOS at 0.44 mA. The NMOS carries the DC current of the shunt resistor on top. The servo mirrors MSRVPN and MSRVNP are trimmed to hold these currents where they were before the wider PMOS mirror unit.

## Common-mode feedback

Two 74 kOhm res_high_po resistors sense the output common mode. Two PMOS followers lift the sense node and vcm by one Vsg, and an NMOS pair with a PMOS mirror load compares them. The error output cm_out rises when the outputs are low, and cm_in drives the sink gates. The top level joins cm_out to cm_in, and a loop bench can open the loop there. The error pair (lvt, so that its tail keeps its headroom at ff, 85 C, 1.62 V) runs at 3 uA and its output sees about 20 pF of sink gates, which is the dominant pole of the common-mode loop. The loop crosses near 5 MHz, well below the poles of the followers and of the output stage and of the lead network's common-mode effect (Lead network and the drawn load).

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

The schematic carries the reason for every size. The PMOS mirrors share one unit, W=24 L=0.5 per 20 uA with 75 mV of res_high_po degeneration, so their ratios follow the resistors. The wide unit keeps Vdsat of the top sources near 0.16 V at ff, 85 C, 1.62 V. MTAIL and MNREFP are trimmed in width to hold their currents, because the unit's ratios drift by a few percent at its low current density, and the servo mirrors are trimmed to hold the quiescent current. The NMOS mirrors on nbias are W=16 L=1 per 20 uA.

| Devices | Type | W/L (um) | Current at tt |
|---|---|---|---|
| MINP, MINN | pfet_01v8_lvt | 2400/0.5 | 0.60 mA |
| MTAIL | pfet_01v8_lvt | 1350/0.5 | 1.19 mA |
| MSINKP, MSINKN | nfet_01v8 | 1200/1 | 0.73 mA |
| RSINKP, RSINKN | res_high_po | 5.73/3.2 | 254 Ohm |
| MCASP, MCASN | nfet_01v8_lvt | 120/0.25 | 0.13 mA |
| MTOPP, MTOPN | pfet_01v8_lvt | 232/0.5 | 0.19 mA |
| MABPP, MABPN | pfet_01v8_lvt | 200/0.35 | 0.11 mA |
| MABNP, MABNN | nfet_01v8_lvt | 80/0.5 | 0.09 mA |
| MOUTPP, MOUTPN | pfet_01v8_lvt | 126/0.42 | 0.38 mA |
| MOUTNP, MOUTNN | nfet_01v8_lvt | 48/0.25 | 0.44 mA |
| MERRS, MERRV | nfet_01v8_lvt | 4/0.5 | 1.5 uA |
| MCB | nfet_01v8 | 3/0.5 | 21 uA |
| RCB | res_high_po | 0.69/17.7 | 8.9 kOhm |
| RFBP, RFBN | res_high_po | 1.41/14.35 | 3.5 kOhm |
| RSENSEP, RSENSEN | res_high_po | 0.69/160 | 74 kOhm |

The currents are those of the amp_gain operating point at tt.

## Headroom at ss_cold and at ff, 85 C, 1.62 V

Operating point of the amp_gain bench at ss_cold and at the crossings ff_hot_low_vdd and ff_hot_low_vdd_high_rc (ff, 1.62 V, 85 C, low and high passives), from `signoff sim signoff/easel_octet.toml amp_gain --corner ss_cold --samples 0` and `signoff sim crossings/easel_octet.toml amp_gain --corner C --samples 0` at commit c26cc7c, with `op` and each device's `vds` and `vdsat` printed in a scratch copy of the run deck. Spare is Vds less Vdsat as ngspice reports them. Diode-connected devices (MREF, MNREF, MCB, MLOADV, MREPTOP, MREPBOT) are saturated by construction and left out. The table lists one device of each pair, and its twin gives the same.

| Stack | Device | Vds (V), ss_cold | Vdsat (V) | Spare (V) | Vds (V), ff_hot_low_vdd | Vdsat (V) | Spare (V) | Vds (V), ff_hot_low_vdd_high_rc | Vdsat (V) | Spare (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| input | MTAIL (plus 75 mV degeneration) | 0.41 | 0.09 | 0.320 | 0.73 | 0.16 | 0.577 | 0.71 | 0.15 | 0.555 |
| input | MINP | 0.77 | 0.05 | 0.716 | 0.41 | 0.10 | 0.313 | 0.37 | 0.10 | 0.268 |
| input | MSINKP (plus 0.17 to 0.23 V degeneration) | 0.19 | 0.06 | 0.127 | 0.23 | 0.10 | 0.129 | 0.21 | 0.10 | 0.113 |
| output branch | MTOPP (plus 75 mV degeneration) | 0.63 | 0.09 | 0.541 | 0.30 | 0.16 | 0.139 | 0.28 | 0.16 | 0.115 |
| output branch | MABPP | 0.19 | 0.07 | 0.117 | 0.61 | 0.10 | 0.510 | 0.62 | 0.10 | 0.516 |
| output branch | MABNP | 0.19 | 0.07 | 0.123 | 0.61 | 0.08 | 0.529 | 0.62 | 0.08 | 0.535 |
| output branch | MCASP | 0.36 | 0.05 | 0.311 | 0.24 | 0.07 | 0.163 | 0.19 | 0.08 | 0.113 |
| output | MOUTNP | 0.40 | 0.08 | 0.319 | 0.42 | 0.14 | 0.279 | 0.42 | 0.14 | 0.279 |
| output | MOUTPP | 1.21 | 0.10 | 1.111 | 1.20 | 0.21 | 0.983 | 1.20 | 0.21 | 0.987 |
| CMFB | MFOLS (plus 75 mV degeneration) | 0.43 | 0.09 | 0.336 | 0.73 | 0.15 | 0.581 | 0.72 | 0.15 | 0.564 |
| CMFB | MSHS | 1.11 | 0.14 | 0.968 | 0.80 | 0.28 | 0.519 | 0.80 | 0.28 | 0.516 |
| CMFB | MFOLV (plus 75 mV degeneration) | 0.43 | 0.09 | 0.335 | 0.75 | 0.15 | 0.595 | 0.73 | 0.15 | 0.576 |
| CMFB | MSHV | 1.11 | 0.14 | 0.969 | 0.79 | 0.28 | 0.504 | 0.79 | 0.28 | 0.503 |
| CMFB | MERRS | 0.46 | 0.06 | 0.396 | 0.53 | 0.10 | 0.437 | 0.61 | 0.10 | 0.514 |
| CMFB | MERRV | 0.42 | 0.06 | 0.356 | 0.95 | 0.09 | 0.858 | 0.95 | 0.09 | 0.861 |
| CMFB | MERRT | 0.43 | 0.08 | 0.352 | 0.26 | 0.12 | 0.138 | 0.26 | 0.12 | 0.136 |
| CMFB | MLOADS | 0.73 | 0.16 | 0.570 | 0.82 | 0.27 | 0.551 | 0.75 | 0.27 | 0.479 |
| cascode bias | MCBP (plus 75 mV degeneration) | 0.50 | 0.09 | 0.407 | 0.58 | 0.16 | 0.428 | 0.51 | 0.16 | 0.348 |
| nbias reference | MNREFP (plus 75 mV degeneration) | 0.82 | 0.09 | 0.736 | 0.92 | 0.16 | 0.760 | 0.90 | 0.16 | 0.739 |
| AB PMOS servo | MSRVPP (plus 75 mV degeneration) | 0.63 | 0.09 | 0.540 | 0.32 | 0.16 | 0.160 | 0.30 | 0.16 | 0.136 |
| AB PMOS servo | MREPABP | 0.19 | 0.07 | 0.114 | 0.62 | 0.09 | 0.522 | 0.62 | 0.09 | 0.525 |
| AB PMOS servo | MREPOP | 1.32 | 0.10 | 1.217 | 0.51 | 0.23 | 0.283 | 0.51 | 0.23 | 0.282 |
| AB PMOS servo | MSRVPN | 0.30 | 0.08 | 0.219 | 1.10 | 0.12 | 0.981 | 1.11 | 0.12 | 0.984 |
| AB NMOS servo | MSRVNP (plus 75 mV degeneration) | 0.92 | 0.09 | 0.826 | 1.04 | 0.16 | 0.879 | 0.95 | 0.16 | 0.791 |
| AB NMOS servo | MREPON | 0.62 | 0.08 | 0.543 | 0.51 | 0.13 | 0.380 | 0.57 | 0.13 | 0.447 |
| AB NMOS servo | MREPABN | 0.23 | 0.06 | 0.170 | 0.70 | 0.09 | 0.603 | 0.70 | 0.09 | 0.609 |
| AB NMOS servo | MREPSNK | 0.72 | 0.08 | 0.643 | 0.62 | 0.12 | 0.497 | 0.61 | 0.12 | 0.494 |
| AB NMOS servo | MFOLAB | 1.44 | 0.19 | 1.246 | 1.19 | 0.49 | 0.697 | 1.19 | 0.44 | 0.749 |

The same prints at the other corners and crossings (same command and commit) give:

| Stack | Device | tt | ss_hot | ff_cold | ss_cold_low_rc | ss_hot_low_rc | ff_cold_high_rc |
|---|---|---|---|---|---|---|---|
| input | MINP | 0.562 | 0.449 | 0.697 | 0.751 | 0.489 | 0.651 |
| input | MSINKP | 0.124 | 0.108 | 0.142 | 0.144 | 0.127 | 0.131 |
| output branch | MTOPP | 0.336 | 0.303 | 0.385 | 0.558 | 0.324 | 0.361 |
| output branch | MABPP | 0.504 | 0.306 | 0.682 | 0.115 | 0.302 | 0.688 |
| output branch | MABNP | 0.507 | 0.314 | 0.682 | 0.124 | 0.311 | 0.689 |
| output branch | MCASP | 0.223 | 0.190 | 0.269 | 0.351 | 0.236 | 0.219 |
| CMFB | MERRT | 0.278 | 0.239 | 0.323 | 0.352 | 0.240 | 0.322 |
| AB PMOS servo | MSRVPP | 0.343 | 0.312 | 0.392 | 0.560 | 0.335 | 0.369 |
| AB PMOS servo | MREPABP | 0.513 | 0.308 | 0.697 | 0.114 | 0.306 | 0.700 |
| AB PMOS servo | MSRVPN | 0.811 | 0.607 | 0.980 | 0.218 | 0.606 | 0.982 |
| | smallest | 0.124 (MSINKP) | 0.108 (MSINKP) | 0.142 (MSINKP) | 0.114 (MREPABP) | 0.127 (MSINKP) | 0.131 (MSINKP) |

Every device keeps at least 0.108 V at all nine. The tightest are the sink and the cascode (0.113 V each) and the top source (0.115 V) at ff, 1.62 V, 85 C with high passives, the floating pair's replica (0.114 V) at ss_cold, and the sink (0.108 V) at ss_hot.

The output devices fix the room of each stack. Vgs of the output NMOS (gate_np) holds the sink degeneration, the sink and the cascode. Vsg of the output PMOS holds the top source and its degeneration. The floating pair gets what is left of vdd. From ss_cold to ff, 1.62 V, 85 C the two gate drives fall together by 0.43 V (gate_np from 0.72 to 0.63 V, Vsg of the output PMOS from 0.71 to 0.37 V), while the Vdsat of the sink and the cascode rise with temperature. The floating pair is therefore tight at ss_cold and the sink stack and the top source at ff, 85 C.

- The cascode gate follows the sink degeneration. RCB is res_high_po at 35 times RSINK (0.69/17.7 against 5.73/3.2 um), so the 20 uA of MCBP drops across it what the 0.73 mA of a sink drops across RSINK (0.188 against 0.185 V at tt). MCB is a regular-Vt nfet_01v8 of 3/0.5, whose Vgs exceeds that of the lvt cascode by about 0.21 V and does not depend on the poly. The folding node then sits 0.19 to 0.23 V above the sink source at every corner, and a resistor spread moves the two together.
- The sinks are 1200/1 in place of 600/2. The gate area and the flicker noise are the same, and Vdsat at ff, 1.62 V, 85 C falls from 0.16 to 0.10 V.
- The cascodes are 120/0.25 in place of 120/0.5, for Vdsat of 0.08 V in place of 0.10 V there. The shunt feedback holds gate_np at low impedance, so their lower output resistance costs nothing.
- The output PMOS is 126/0.42 in place of 160/0.42. It runs in strong inversion at ff, 85 C, where the narrower device raises Vsg by 30 mV, and in moderate inversion at ss_cold, where it raises it by 18 mV. The output NMOS is 48/0.25 in place of 40/0.25, which lowers gate_np by 13 mV at ss_cold and 17 mV at ff, 85 C and gives the floating pair its room back. The servo replicas follow at 1/17 and the quiescent currents hold.
- The shunt resistors are 2.6 % shorter (1.41/14.35 um) to hold A at tt.

Before these changes (circuit of b7f61ae, same prints) the cascode gate was an lvt diode over 22.5 kOhm of res_high_po, and 0.45 V of the folding node's level scaled with the poly. From low to high passives at ff, 1.62 V, 85 C that drop grew by 116 mV and lifted the folding node by 99 mV, while the sink source rose by 59 mV. The cascode kept -0.007 V and the sink 0.166 V. The output NMOS gate left only 0.16 V above the degeneration and the two Vdsat there, so no cascode bias could have given both devices 0.1 V. The top source lost 21 mV to its own degeneration and kept 0.085 V. The cascode also kept only 0.078 V at ss_hot and 0.087 V at ff_cold_high_rc.

| Device | Spare before (V), ff_hot_low_vdd_high_rc | Spare after (V) | Spare before (V), ss_cold | Spare after (V) |
|---|---|---|---|---|
| MSINKP | 0.166 | 0.113 | 0.190 | 0.127 |
| MCASP | -0.007 | 0.113 | 0.212 | 0.311 |
| MTOPP | 0.085 | 0.115 | 0.523 | 0.541 |
| MSRVPP | 0.108 | 0.136 | 0.522 | 0.540 |
| MINP | 0.154 | 0.268 | 0.617 | 0.716 |
| MABPP | 0.529 | 0.516 | 0.123 | 0.117 |
| MREPABP | 0.540 | 0.525 | 0.120 | 0.114 |

## Noise

The input-referred noise of one amplifier is measured by amp_noise at 5 MHz. The breakdown below is the same deck at ss_hot with `noise v(outp,outn) vtest lin 1 5meg 5meg 1`, which makes ngspice keep every device's contribution, and `print all` in the noise1 plot. Each output density is divided by the gain (27.04 before, 27.32 after) and the shares are of the output noise power. The before column is commit f133685, the after column commit b7f61ae and the last column c26cc7c, after the headroom changes, all scratch copies of the `signoff sim signoff/easel_octet.toml amp_noise --corner ss_hot` run deck. The table lists one device of each pair; its twin gives the same.

| Device | Before (nV/rtHz) | Before share | After (nV/rtHz) | After share | c26cc7c (nV/rtHz) | c26cc7c share |
|---|---|---|---|---|---|---|
| MINP (input pair) | 1.557 | 27.8 % | 1.273 | 26.4 % | 1.265 | 26.7 % |
| RSINKP (sink degeneration) | 0.821 | 7.7 % | 0.719 | 8.5 % | 0.778 | 10.1 % |
| MSINKP (folding sink) | 0.791 | 7.2 % | 0.585 | 5.6 % | 0.499 | 4.1 % |
| RTOPP (top source degeneration) | 0.532 | 3.2 % | 0.528 | 4.6 % | 0.514 | 4.4 % |
| MTOPP (top source) | 0.444 | 2.3 % | 0.402 | 2.6 % | 0.391 | 2.5 % |
| RFBP (shunt resistor) | 0.341 | 1.3 % | 0.311 | 1.6 % | 0.308 | 1.6 % |
| MCASP (cascode) | 0.183 | 0.4 % | 0.189 | 0.6 % | 0.163 | 0.4 % |
| every other device, both sides | | 0.2 % | | 0.3 % | | 0.4 % |
| total, amp_noise vn_nv | 2.955 | | 2.474 | | 2.450 | |

The input pair gives 56 % of the noise power before and 53 % after. The rest comes from the folding sinks and their resistors, the top sources and their resistors, and the shunt resistors, in that order. We lowered it without spending supply current on it:

- The input pair is three times wider at the same current. gm at ss_hot rises from 6.5 to 8.6 mS per device, which lowers the pair's own noise by the ratio of gm and every other device's noise current by its square. The shunt resistor is 16 % shorter to hold A at tt.
- The sinks are twice as wide at the same degeneration, which moves their noise from the transistor to the resistor and frees 55 mV of Vdsat at ff, 85 C. More degeneration does not fit, because the cascode above the sink keeps only 0.10 V there.
- The top sources keep their current. Deeper degeneration would lower their noise, but the top source is the device with the least headroom at ff, 85 C, 1.62 V. Their unit is three times wider and their degeneration 75 mV instead of 0.1 V, for headroom, and their noise stays near its old value.

The headroom changes (Headroom at ss_cold and at ff, 85 C, 1.62 V) lowered the total from 2.474 to 2.450 nV/rtHz. The 1200/1 sinks have more gm at the same degeneration, so more of their noise current comes from RSINK and less from the transistor, and the narrower output PMOS and shorter cascodes leave A at ss_hot slightly higher (25.19 against 25.09 under the H3 = 5 load).

## Output swing under the heaviest code

The H3 = 5 code loads each output with 800 uS of legs, 1.25 kOhm, against the 1.5 kOhm of the plan's swing figure. A DC sweep of the differential input of one amplifier at ss_cold, 1.62 V, with its two loads returned to vcm (scratch deck from amp_gain, 2026-12-20, on the circuit before the noise changes) gives:

| Load per side | Small-signal gain | Differential output at 90 % of the gain | Largest differential output |
|---|---|---|---|
| 1.25 kOhm | 30.6 | ±0.478 V | ±0.696 V |
| 1.5 kOhm | 31.0 | ±0.484 V | ±0.705 V |

The output stage runs out of voltage, not current, so the heavier load costs about 1 % of the swing. The outputs reach ±0.35 V around their common mode of 0.40 V, and stay within 10 % of the small-signal gain to ±0.24 V.

A similar sweep on 2026-12-21 (scratch deck from the amp_gain run deck at ss_cold, inputs and load return at vcm through ideal sources, 1.25 kOhm per side) reaches 90 % of the small-signal gain at ±0.448 V at b7f61ae and at ±0.472 V at c26cc7c, so the headroom changes cost no swing.

The deep code is now the heaviest, 1008 uS of legs per output at tt (0.99 kOhm). benches/amp_swing.sp sweeps one amplifier under each code's load, and the model bench reads the swing as half the span of the differential DC transfer. Under the deep load the swing stays within 1.8 % of the swing under the H3 = 5 load at every corner, against the 10 % of the plan (own row amp_swing_deep, `swing_deep_ratio`). From the model bench of the release run at 36b5b96 (`signoff run -j 6 signoff/easel_octet.toml --release`, 2026-12-21), after the noise and headroom changes:

| Corner | H3 = 5 load | Deep load | Ratio |
|---|---|---|---|
| tt | 0.727 V | 0.714 V | 0.982 |
| ss_hot | 0.677 V | 0.666 V | 0.983 |
| ss_cold | 0.658 V | 0.646 V | 0.983 |
| ff_cold | 0.701 V | 0.689 V | 0.982 |

## Bench stand-ins

The AC benches stand in for the mixer and the network with passive parts that carry no DC current. On the chip Cac blocks DC and the amplifier inputs are gates, so the baseband nodes settle where the amplifiers and the network put them, and the benches must leave them there.

- In amp_loop and csb_ac the eight 480 ohm mixer resistors meet at a node standing for the RF node, which returns to ground through a Cac of the kit's cap_mim_m3_1 (55 units). Every bi node carries a CB of 33 units, as in the core. The differential modes see 480 ohm, and the common mode 480 ohm plus eight times the reactance of Cac.
- In amp_gain and amp_noise the two loads of an amplifier meet at a node returned through a CB alone.
- No controlled source sits between vcm and a stand-in.
- lo_emission, which measures the LO lines at rf_in, keeps the mixer core and replaces the amplifiers and the network. Each bi node returns to a source at vdd/4 through two res_high_po strips in parallel, 369 ohm at tt, which is 1/Re(Y_B,1) of the H3 = 1 code. Y_B,1 is 2.709 - j2.911 mS at 5 MHz and tt, from a scratch copy of benches/csb_ac.sp with that code in mode 1, run through `signoff sim` on the circuits of b07c030. CB holds bi at 1.6 GHz, so the lines hardly depend on this value. The source puts bi 7 mV below the 0.4574 V that the amplifiers set at tt, and Cac still blocks every DC path through the core.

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

All figures are from the xschem netlist of bb_amp and bias (schematic, junction areas from the kit's symbols), run with `signoff sim signoff/easel_octet.toml BENCH --corner C --samples 0` for C in tt, ss_hot, ss_cold and ff_cold at commit c26cc7c (2026-12-21). The loads are the network conductances of spice/csb_codes.spice (H3 = 1: 208 uS, H3 = 5: 800 uS, deep: 1008 uS per output) with 0.5 pF per output. The deep rows were rerun at 2026-12-21 on the same circuit after the code tables were regenerated (same command, with ff_hot_low_vdd taken from the amp_gain run at ff_cold with the row amp_gain_hot_low_supply's own condition). The last column is amp_gain at the crossing ff_hot_low_vdd (`signoff sim crossings/easel_octet.toml amp_gain --corner ff_hot_low_vdd --samples 0`, same commit).

| Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot_low_vdd |
|---|---|---|---|---|---|
| amp_gain a_h3_1 (V/V) | 26.87 | 27.38 | 30.19 | 27.59 | 21.26 |
| amp_gain a_h3_5 (V/V) | 25.10 | 25.19 | 28.22 | 26.13 | 19.58 |
| amp_gain lag_h3_1_deg | 1.63 | 2.12 | 1.70 | 1.21 | 1.75 |
| amp_gain lag_h3_5_deg | 1.93 | 2.55 | 2.04 | 1.41 | 2.01 |
| amp_gain load_ratio | 1.071 | 1.087 | 1.070 | 1.056 | 1.086 |
| amp_gain pole_mhz | 255 | 186 | 244 | 363 | 243 |
| amp_gain a_deep (V/V) | 24.52 | 24.50 | 27.59 | 25.65 | 19.05 |
| amp_gain lag_deep_deg | 2.03 | 2.69 | 2.15 | 1.48 | 2.10 |
| amp_gain pole_deep_mhz | 232 | 169 | 220 | 334 | 223 |
| amp_gain idd_ma | 2.56 | 2.42 | 2.12 | 2.72 | 2.69 |
| amp_noise vn_nv (nV/rtHz) | 2.08 | 2.45 | 1.73 | 1.63 | |
| amp_startup cm_error_mv | 11.5 | 5.8 | 1.3 | 16.2 | |
| bb_startup cm_error_mv | 11.5 | 5.8 | 1.3 | 16.2 | |
| amp_loop pm_dm_deg, smallest | 73.1 | 76.5 | 71.0 | 67.0 | |
| amp_loop pm_cm_deg, smallest | 70.9 | 70.5 | 69.1 | 71.5 | |

Before the headroom changes (commit b7f61ae, same benches) A was 26.89 and 25.10 at tt, 27.31 and 25.09 at ss_hot, 30.36 and 28.41 at ss_cold, 27.67 and 26.20 at ff_cold, and 20.88 and 19.17 at ff_hot_low_vdd. amp_noise gave 2.10, 2.47, 1.75 and 1.64 nV/rtHz, the start-up error 9.7, 3.6, 3.0 and 14.6 mV, the smallest margins 73.2, 77.6, 71.6 and 66.4 degrees (differential) and 68.2, 67.9, 66.1 and 68.6 degrees (common mode), and the supply current 2.57 mA at tt. Before the noise changes (commit f133685) A was 26.87 and 25.09 at tt and 19.20 and 17.28 at ff_hot_low_vdd, amp_noise gave 2.95 nV/rtHz at ss_hot, and the supply current was 2.52 mA at tt.

amp_startup prints one figure for each of its two cases (nodes released from vdd, supply ramped from 0), and the two agree to the printed digit at every corner. bb_startup's cases agree within 8 uV. pole_mhz is the frequency where the gain under the H3 = 5 load has fallen 3 dB below its 5 MHz value. The start-up error is the settled common-mode offset of the loop. pole_deep_mhz is the same under the deep load, 169 MHz at ss_hot, where the lag under the deep load is 2.69 degrees against the 3 degrees of its row. The wider input pair, sinks and floating pair lowered the pole from 275 to 198 MHz at ss_hot and raised the lag there from 1.86 to 2.47 degrees under the H3 = 5 load. The drains of the 1200/1 sinks add to the folding node, and the pole there falls further to 186 MHz with 2.55 degrees of lag.

## Lead network and the drawn load

A drawn amplifier adds drain-to-source strip coupling to every wide device. Before bb_amp was drawn, amp_gain ran at ss_hot on a scratch copy of the netlist with 0.3 fF per um of finger width added as capacitors to ground, the coupling that the drawn mixer core showed: 1.12 pF on each folding node (the pair's 2400 um, the sink's 1200 um and the cascode's 120 um) and 52 fF on each output (174 um). The lag under the deep load rose from 2.69 to 3.33 degrees, past the 3 degrees of its row. Almost all of it came from the folding nodes. The output share alone was 0.01 degrees. The drawn amplifier without any lead network confirms it: 3.38 degrees under the deep load at ss_hot (`signoff sim signoff/easel_octet.toml amp_gain --corner ss_hot` on a scratch copy of 863bde7 with the lead network taken out of the schematic and the layout), with 262 fF of extracted wiring capacitance on each folding node beside the device junctions, and about 0.3 degrees more from the output gates.

At the folding node the pair's current divides between the cascode source (about 310 ohm at ss_hot) and the node capacitance, and the pair's gate-drain overlap feeds the input forward across a node that swings 2.7 times the input. Raising the top-source current by half (with the floating pair scaled to keep its bias) lowered the node resistance to 206 ohm but added capacitance at both output gates, and the lag fell by only 0.08 degrees for 0.19 mA more per amplifier. A sink of 600/1 or a pair of 1600/0.5 won back 0.39 and 0.24 degrees at the cost of headroom (the sink kept 82 mV over Vdsat at ss_cold), noise and gain. A capacitor across the cascode or across the floating pair made the lag worse or left it as it was.

The circuit therefore carries a cross-coupled lead network, CLEADP (cap_mim_m3_1, 8.6 x 8.6 um) in series with RLEADP (res_high_po 0.69/40, about 20 kOhm) from outn to gate_np, and the same from outp to gate_nn. For the differential signal gate_np swings about 4.7 times the input against the opposite output, which swings about 25 times the input the other way, so each branch injects a current that leads the folded signal current. At 5 MHz the capacitor's 190 kOhm dominates the branch.

The first cut had the capacitors alone. They gave 2.52 degrees with the added coupling, but the whole receiver then oscillated near 270 MHz at ss_cold (`make outputs` at 391eeca, where every output swung from 0.04 to 0.91 V), because the cross-coupled capacitors close a positive loop around the two output stages at high frequency. With 20 kOhm in series the branch current is held below the capacitor's reactance above about 50 MHz, and rx205 at ss_cold settles with 24 mV of LO ripple and no oscillation (`signoff sim` of rx205 at ss_cold on a scratch configuration with the schematic amplifier, 863bde7 plus the resistors). The own rows baseband_hd2 and baseband_hd3 (at most -35 dBc in rx205) now fail on an oscillating baseband, which read about -29 dBc.

For the common mode the network acts as a capacitor across the shunt resistor. On the drawn amplifier it left only 49.2 degrees of common-mode margin at ss_cold with the CMFB error pair at 10 uA. The error pair now runs at 3 uA (MERRT 2.5/1), so the common-mode loop crosses near 5 MHz, and the margin there is 62.7 degrees (`signoff sim signoff/easel_octet.toml amp_loop --corner ss_cold` on the drawn amplifier, d56e689).

| amp_gain at ss_hot | a_h3_1 | a_h3_5 | a_deep | lag_h3_1_deg | lag_h3_5_deg | lag_deep_deg | pole_mhz | pole_deep_mhz |
|---|---|---|---|---|---|---|---|---|
| schematic, no lead network (05a3cdc) | 27.38 | 25.19 | 24.50 | 2.12 | 2.55 | 2.69 | 186 | 169 |
| the same with the strip coupling | 27.37 | 25.18 | 24.50 | 2.75 | 3.19 | 3.33 | 144 | 133 |
| drawn, no lead network | 27.30 | 25.13 | 24.44 | 2.70 | 3.21 | 3.38 | 146 | 133 |
| drawn, bare lead capacitors (7c54d22) | 27.36 | 25.18 | 24.50 | 1.63 | 2.31 | 2.52 | 261 | 239 |
| drawn, lead network and 3 uA error pair (d56e689) | 27.42 | 25.23 | 24.54 | 1.64 | 2.32 | 2.53 | 158 | 145 |

All rows come from `signoff sim signoff/easel_octet.toml amp_gain --corner ss_hot`, the coupled row on a scratch copy of the schematic netlist with the capacitors added. pole_mhz is the 3 dB frequency under the H3 = 5 load. The lead network leaves A within 0.2 %.

## At the crossings

The amplifier benches ran once at each crossing after the headroom changes, as `signoff sim crossings/easel_octet.toml BENCH --corner C --samples 0` for amp_gain, amp_noise, amp_loop, csb_ac and bb_startup, at commit c26cc7c with the extracted mixer core. The figures in parentheses are the same benches at b7f61ae, before these changes. The crossing notes are older still and were not regenerated.

| Figure | ss_cold_low_rc | ss_hot_low_rc | ff_hot_low_vdd | ff_hot_low_vdd_high_rc | ff_cold_high_rc |
|---|---|---|---|---|---|
| amp_gain a_h3_1 | 21.48 (21.55) | 19.90 (19.85) | 21.26 (20.88) | 28.56 (26.62) | 37.07 (37.12) |
| amp_gain a_h3_5 | 20.12 (20.19) | 18.38 (18.32) | 19.58 (19.17) | 26.09 (23.74) | 34.96 (34.98) |
| amp_gain lag_h3_5_deg | 2.00 (2.00) | 2.37 (2.42) | 2.01 (2.07) | 2.24 (2.31) | 1.57 (1.53) |
| amp_noise vn_nv | 1.87 (1.88) | 2.60 (2.62) | 2.50 (2.52) | 2.38 (2.42) | 1.54 (1.56) |
| amp_loop pm_dm_deg, smallest | 74.1 (74.7) | 76.3 (76.7) | 78.5 (78.2) | 78.6 (80.1) | 66.2 (65.7) |
| amp_loop pm_cm_deg, smallest | 72.3 (69.0) | 73.2 (70.3) | 73.2 (69.9) | 70.1 (69.0) | 66.9 (64.9) |
| csb_ac h3_ratio | 5.08 (5.12) | 4.99 (5.03) | 5.05 (4.96) | 5.48 (5.30) | 5.71 (5.63) |
| bb_startup cm_error_mv, largest | 0.9 (0.8) | 8.2 (6.0) | 15.4 (13.3) | 13.0 (10.8) | 14.1 (12.6) |

The lowest A under the H3 = 5 load is 18.4 at ss, 1.62 V, 85 C, low passives, and the highest under the H3 = 1 load 37.1, both as before. At ff, 1.62 V, 85 C with high passives A rises by 10 %, because the cascode there is now in saturation.

## Limits and open points

- The supply current is 2.56 mA at tt and 2.72 mA at ff_cold (amp_gain idd_ma above). It is under the 3 mA limit and over the 2.5 mA target. The tail keeps 2 % more current than before the noise changes, from the drift of the wider mirror unit. rx205 at tt gives 21.65 mW for the whole circuit (`signoff sim signoff/easel_octet.toml rx205 --corner tt --samples 0` at c26cc7c), against 21.67 mW at b7f61ae and 21.3 mW before the noise changes.
- The gain follows gm of the input pair times a poly resistor. The sign-off corners pair hot with high resistance and cold with low, which nearly cancels. At ff, 1.62 V, 85 C the output PMOS of 200/0.35 um needed so little gate drive that the top sources left saturation, and A fell to 14.8 and 13.1. With the bodies of the input pair at vdd and a 150/0.42 output PMOS, A there was 19.1 and 17.3 with low resistors and 24.8 and 21.8 with high ones (`signoff sim crossings/easel_octet.toml amp_gain --corner ff_hot_low_vdd`, 2026-12-20). With the wide input pair of the noise changes it was 20.9 and 19.2 with low resistors and 26.6 and 23.7 with high ones (the same command at ff_hot_low_vdd and ff_hot_low_vdd_high_rc, b7f61ae), and after the headroom changes it is 21.3 and 19.6, and 28.6 and 26.1 (c26cc7c). A there now falls to 0.78 of its tt value under the H3 = 5 load, against 0.69 before the noise changes. The low-resistor case stays below the 20 V/V floor under the H3 = 5 load and is the pending row amp_gain_hot_low_supply. A bias whose gm tracks a res_high_po would remove the spread and is not built.
- The loop margins belong to amp_loop, which runs the four amplifiers in the network at each of the three codes. The smallest margins over the codes and every mode are given under Measured figures. The common-mode margin was 51.7 degrees at ss_cold with the error pair at 20 uA (a run of an earlier circuit, not kept), which is why it ran at 10 uA, and 49.2 degrees there with the lead network of the drawn amplifier at 10 uA, which is why it runs at 3 uA.
