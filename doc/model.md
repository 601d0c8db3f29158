# Harmonic LTI model

model/easel_octet_model.sv is a real-number model of the whole front end in SystemVerilog, run in Icarus Verilog. It follows the harmonic LTI model of Reconfigurable Passive Mixer-First Receivers, Sections 2.2 to 2.4, and takes every parameter from block simulations at the corner it stands for. The model bench (`signoff sim signoff/easel_octet.toml model --corner CORNER`) measures the parameters, runs the whole circuit once at 205 MHz and compares the two conversion gains.

## Interface

The module takes the code pins and nothing else. Its parameters default to the figures that the model bench measured at tt.

| Port or function | Meaning |
|---|---|
| `code[14:0]` | the code pins code0 to code14 of the network, bit k on code<k> |
| `gain_db(f_rf)` | conversion gain in dB from half the source EMF to one differential output pair, for a tone at f_rf converted by the nearest LO harmonic |
| `s11_db(f_rf)` | S11 in dB at f_rf, 50 Ohm reference |
| `nf_db(f_rf)` | noise-figure estimate in dB at one differential output pair |
| `nf_polyphase_db(f_rf)` | noise-figure estimate in dB with the four outputs combined into the tone's own mode |
| `z_in_re(f_rf)`, `z_in_im(f_rf)` | input impedance at rf_in |
| `y_b_re(k)`, `y_b_im(k)` | termination admittance Y_B,k at 5 MHz |
| `compression_db(f_wanted, f_blocker, dbm)` | gain loss of a small wanted tone against a blocker of the given available power |

## Equations

Leg n of the circulant joins output phase j to input phase (j - n) mod 8. The circulant is built from the code pins and the measured conductance of each bit (code[4:0] leg 0, code[8:5] legs 3 and 5, code[10:9] leg 2, code[14:11] leg 6). The termination of harmonic k is equation (2.4) in this circuit's sign, Y_B,k = y_sum + A Y_k with Y_k = sum of g_n exp(+j n k pi/4), because the pulse runs lo0 to lo7. Odd harmonics see the differential gain A, even harmonics the common-mode gain, which the common-mode loop holds near zero. CB is added at the IF as in (2.21).

The source reaches the switches through Cac and the RF node capacitance. The model uses the Thevenin impedance of that network as Z_a of the reference at every harmonic, and the EMF that it passes on. The re-radiation admittance is the sum (2.19) over the harmonics m = k mod 8, each through its own Z_a, so the RF node capacitance loads the high harmonics as it does on the chip. Conversion gain follows (2.22) to (2.27). Input impedance follows (2.20), summed over harmonics of both signs, with the RF node capacitance and Cac added outside it.

The model departs from the reference in four places.

- The circulant loads each input node with y_sum + A Y_k, not with (1 + A) Y_k as a single feedback impedance would. The feedback factor (2.24) is therefore taken against Y_i + y_sum + j w CB, which gives (2.24) again when y_sum = Y_k and CB is left out.
- The switches do not conduct for their whole 625 ps slot, because their gates take time to rise and fall. The effective on-time D is the mean conductance of a switch in series with the 50 Ohm source over one LO period, taken from the gate waveforms of lo_phase and a DC sweep of one switch, over that of a switch fully on for one slot. The charge balance (2.9) over the shorter window scales the baseband current by D sinc(pi k D / 8), the source admittance by D, and the series switch resistance seen from RF to Rsw / D.
- The re-radiation weights of (2.19) are scaled so that their sum matches the charge balance with D. With D = 1 and a flat Z_a the sum is (2.18).
- The amplifier gain has one pole placed by the lag measured at 5 MHz, so A at a negative IF is the conjugate and A falls at a wide IF. The gain of a code and its lag are interpolated along its total leg conductance between the two nearest of the three codes' measured loads (H3 = 1, H3 = 5 and deep). The network noise and the output swing are interpolated between the H3 = 1 and H3 = 5 loads and extended in a straight line past them.

## Noise-figure estimate

ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise carried through the model (Section 2.3.5 of the reference). The noise at one differential output pair is summed over the odd modes 1, 3, 5 and 7, which all reach a pair. Each mode collects the thermal noise of the source and the switch at every harmonic that converts to it, as in (2.28) and (2.31). The network adds the noise current that .noise gives for one phase's legs (benches/csb_noise.sp), independent from phase to phase. The amplifier adds its input noise from amp_noise, which the node admittance other than the active term turns into a current, as in (2.29) and (2.30). The reference is the source noise at the tone itself. The figure at one pair includes the image at 195 MHz and the 3rd and 5th harmonics, so `nf_polyphase_db`, with the four outputs combined into mode 1, is the lower figure that a later polyphase stage could reach.

The kit's res_high_po makes its thermal noise in .noise. benches/res_noise.sp drives one unit leg resistor through a noiseless 62.5 kOhm resistor, and its output noise is 1.000 times the 4kT/R that its value predicts (tt, 27 C). The model bench repeats this check at every corner and adds back any missing part of 4kT/R for every leg, which has not been needed.

## Noise-figure breakdown

`noise_share(f_rf, part, m)` returns the share of one part in the noise at one output pair, as `nf_db` counts it: the source converted through LO harmonic m (m = -1 is the image at 195 MHz), the switches, the network or the amplifier. The shares add up to one, and the source at the tone itself is 1/F. The model bench prints them in percent for m = ±1, ±3, ±5 and ±7, the higher harmonics together, the switches, the network and the amplifier, and fails if the four parts do not add up to the whole.

At ss_hot the amplifier was half the noise. The before column is the model with the amplifier figures of commit f133685 at ss_hot (A 27.04 and 24.85, lags 1.47 and 1.86 degrees, 2.95 nV/rtHz) and every other parameter from the after run, which changes no other block. It gives 10.38 dB, as the CI run at that commit did. The after column is `signoff sim signoff/easel_octet.toml model --corner ss_hot` at b7f61ae.

| Part | Before, % | After, % |
|---|---|---|
| Source at the tone, 205 MHz (m = 1) | 9.2 | 10.9 |
| Source at the image, 195 MHz (m = -1) | 3.7 | 4.4 |
| Source at 605 MHz (m = 3) | 2.5 | 2.9 |
| Source at 595 MHz (m = -3) | 6.2 | 7.4 |
| Source at 1005 MHz (m = 5) | 3.3 | 3.9 |
| Source at 995 MHz (m = -5) | 1.3 | 1.6 |
| Source at 1405 MHz (m = 7) | 0.5 | 0.6 |
| Source at 1395 MHz (m = -7) | 1.2 | 1.4 |
| Source at higher harmonics | 2.0 | 2.4 |
| Switches (Rsw) | 14.2 | 16.8 |
| Network | 4.5 | 5.4 |
| Amplifier | 51.3 | 42.5 |
| nf_db | 10.38 dB | 9.64 dB |
| nf_polyphase_db | 6.21 dB | 5.47 dB |

The source at the tone is the reference. Of the other source terms the one at 595 MHz (m = -3, which reaches mode 5) is the largest, then the image. Rsw is highest at ss_hot (13.9 Ohm), so the switches come second to the amplifier.

## Parameters

The tt values below are those of the model bench at tt (`signoff sim signoff/easel_octet.toml model --corner tt`, 2026-12-21, on the circuit of a4850cd), and they are also the model's defaults. amp_swing is swept in 2 mV steps.

| Parameter | tt | Block bench |
|---|---|---|
| Rsw | 7.784 Ohm | mixer_ron, tools/ron.tcl |
| RF node capacitance | 2.015 pF | mixer_ron, extracted core |
| Effective on-time D | 0.893 | lo_phase and benches/mixer_switch.sp |
| CB | 62.89 pF | benches/mixer_caps.sp, extracted core, 5 MHz |
| Cac | 110.7 pF | benches/mixer_caps.sp, extracted core, 200 MHz |
| A and lag, H3 = 1 load | 26.87, 1.63 deg | amp_gain |
| A and lag, H3 = 5 load | 25.09, 1.93 deg | amp_gain |
| A and lag, deep load | 24.52, 2.03 deg | amp_gain |
| Bit conductances | 16.00 to 256.10 uS | csb_legs, tools/legs.tcl |
| Amplifier input noise | 2.084 nV/rtHz | amp_noise |
| Network noise per bi node, H3 = 1 and H3 = 5 | 1.856 and 3.640 pA/rtHz | benches/csb_noise.sp |
| Output swing L, H3 = 1 and H3 = 5 load | 0.769 and 0.727 V | benches/amp_swing.sp |
| Output knee p, H3 = 1 and H3 = 5 load | 3.78 and 3.93 | benches/amp_swing.sp |
| Output swing, deep load (not a model parameter) | 0.714 V | benches/amp_swing.sp |

In the same run the model gives 32.65 dB against the transistors' 32.77 dB, S11 of -29.9 dB against -26.1 dB, nf_db 8.44 dB, and 605 MHz rejection of 8.65 dB (H3 = 5) and 10.53 dB (deep).

The model bench builds a run deck for each block bench from its own deck, with the corner's header and cells in place of the relative includes, and runs them one after the other. Then it runs the rx205 deck with the window of rx605 (from 50 ns, where the gain has settled, settling notes) and reads the four outputs with tools/baseband.tcl. Last, it writes a testbench around the model with the measured parameters and runs it in Icarus. It prints every parameter, `gain_db` (model), `transistor_gain_db` (the output farthest from the model), `gain_error_db` (the magnitude of their difference), `gain_error_signed_db`, `s11_db`, `nf_polyphase_db` and `nf_db`, the breakdown of `nf_db` as `noise_*_pct` lines (below), the model's 605 MHz conversion of the H3 = 5 and deep codes below the H3 = 1 code (`rejection_h3_5_db`, `rejection_deep_db`), the swing under the deep load over the swing under the H3 = 5 load (`swing_deep_ratio`, own row amp_swing_deep), and the CPU time of every child.

## Results

From the model bench of the release run at 36b5b96 (`signoff run -j 6 signoff/easel_octet.toml --release`, 2026-12-21), after the amplifier's noise and headroom changes, with the deep code. The rejection columns are the model's 605 MHz conversion below the H3 = 1 code. The transistor gain is the output of rx205 farthest from the model. The noise figures are estimates. CPU is the time of all the bench's children.

| Corner | Rsw, Ohm | D | A (H3 = 1) | Model gain, dB | Transistor gain, dB | Error, dB | Model S11, dB | Transistor S11, dB | nf_db | nf_polyphase_db | Rejection H3 = 5 and deep, dB | CPU, s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.78 | 0.893 | 26.87 | 32.65 | 32.77 | -0.12 | -29.9 | -26.1 | 8.44 | 4.10 | 8.65, 10.53 | 280 |
| ss_hot | 13.85 | 0.810 | 27.37 | 32.54 | 32.87 | -0.33 | -16.7 | -13.6 | 9.62 | 5.44 | 8.34, 10.21 | 227 |
| ss_cold | 11.00 | 0.851 | 30.18 | 32.95 | 33.35 | -0.40 | -31.5 | -22.2 | 8.80 | 4.53 | 8.64, 10.54 | 256 |
| ff_cold | 4.46 | 0.936 | 27.59 | 32.27 | 32.15 | +0.12 | -13.8 | -16.4 | 7.69 | 3.14 | 9.14, 11.06 | 334 |

The model agrees with the transistors within 0.40 dB at every corner, against the specification's 1 dB. The noise-figure estimate at one output pair meets the 10 dB stretch row at every corner, with 9.62 dB at ss_hot, where the amplifier noise (2.45 nV/rtHz) and Rsw are highest. In the fresh-clone CI run at b37806f, before those changes, it read 9.11, 10.38, 9.36 and 8.27 dB at tt, ss_hot, ss_cold and ff_cold, and the model agreed within 0.46 dB. Most of the CPU time is rx205's own deck.

The model's S11 at 205 MHz lies within 4 dB of the transistors' at tt, ss_hot and ff_cold. Both are below -21 dB at ss_cold, within about 9 Ohm of 50 Ohm, where a few ohms of input impedance move S11 by several dB. The transistors' S11 at ss_cold moved from -26.2 to -21.4 dB with the amplifier changes, as A there fell from 32.5 to 30.4 and the lag rose. The model leaves out the input capacitance of the amplifiers, 2.4 pF per bi node at tt with the wider input pair (cgg of one input device in the amp_gain operating point at b7f61ae) against 63 pF of CB, and agrees in gain as before.

## Agreement with the transistors

Each row is the same four transistor runs against the model with the parameters measured at that corner, so the rows differ only in the model's equations. These were scratch runs of the model bench on 2026-12-21 while the model was built (216384f to 2e65f5b), with the rx205 window then starting at 150 ns, which gives the same gains to 0.01 dB (settling notes). The error is the model less the farthest of the four outputs.

| Model | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Equations of the reference alone: flat 50 Ohm source, full on-time | +0.44 | +0.73 | +0.46 | +0.38 |
| Cac and the RF node capacitance as Z_a at every harmonic, full on-time | +0.46 | +0.62 | +0.46 | +0.53 |
| The same with the effective on-time D | -0.12 | -0.36 | -0.45 | +0.18 |

The source network hardly moves the gain, but it sets the input impedance. At tt the flat source gives S11 of -15.8 dB at 205 MHz against -27.5 dB with Cac and the RF node capacitance, and -26.9 dB on the transistors. The model without D was high by 0.4 to 0.6 dB at every corner, which pointed at a loss common to all harmonics. The gates rise and fall over a large part of the 625 ps slot (D = 0.81 at ss_hot, 0.94 at ff_cold), and with D the error changes sign at three corners and shrinks at all four, if barely at ss_cold. The lag of A is worth 0.07 to 0.14 dB of the gain.

## Planted fault

tests/faults/bb_amp_feedback_half_length.patch draws the amplifier's shunt feedback resistors at half their length, a slip that halves A. The amp_gain rows catch it, and the model follows it through its parameter benches. At tt with the fault, A under the H3 = 1 load falls from 26.87 to 13.16, the model's gain from 32.62 to 29.00 dB and the transistors' from 32.74 to 29.08 dB, so gain_error_db stays at 0.08 dB against 0.12 dB without the fault (`signoff sim signoff/easel_octet.toml model --corner tt` on the patched copy and on main at 42d96fc, 2026-12-21).

## Sweeps

`make s11`, `make lo` and `make blocker` run the parameter benches alone at each corner through model/easel_octet.toml and sweep the model. Their tables and plots are in doc/model_s11.md, doc/model_lo.md and doc/model_blocker.md.

For the LO sweep, F_LO is set on every instance and the effective on-time is scaled from its value at 200 MHz as 1 - (1 - ON_FRACTION) f_lo / 200 MHz, because the gate edges lose a fixed time of each pulse. Every other parameter is measured at 5 MHz or on the core alone and does not depend on the LO.

- With the H3 = 1 code, S11 stays below -10 dB from 199 to 211 MHz at tt and is -13.1 dB at 205 MHz at ff_cold, the worst corner. At 205 MHz the H3 = 5 code lies within 0.4 dB of it, except at ss_cold, where both are below -36 dB.
- At tt the model converts a 605 MHz tone 8.65 dB less with the H3 = 5 code than with the H3 = 1 code. The last full run of rx605 gave 8.7 dB.
- A blocker at 607.5 MHz compresses the 205 MHz tone by 1 dB at -18.5 dBm with the H3 = 1 code and at -11.7 dBm with the H3 = 5 code (tt). A blocker at 220 MHz does so at -21.0 dBm, whichever the code. The next section compares the first two with the transistors.

## Blocker compression

The amplifier output is the model's only nonlinearity. It is a limiter of Rapp's form on the differential output u,

    y = u / (1 + |u / L|^(2p))^(1 / 2p)

The swing L is half the span of the DC transfer of bb_amp under each code's load (benches/amp_swing.sp). The knee p comes from the same transfer at the input where the small-signal gain alone would reach L, because there the limiter gives L 2^(-1/2p). A blocker lowers the amplifier gain that it sees to the limiter's describing function, which is found self-consistently, and the wanted tone sees the limiter's mean slope over the blocker's cycle.

The limiter acts only in `compression_db`, so the model's gain, S11 and noise figures are as before. The model bench gives gain_error_db of 0.12 dB at tt and 0.36 dB at ss_hot with it (`signoff sim signoff/easel_octet.toml model --corner tt` at 10d19c2 and `--corner ss_hot` at 99561f6, 2026-12-21).

The first model used L tanh(u / L). At u = L a tanh gives 0.76 L, where bb_amp gives 0.91 L at tt (p = 3.6), so the tanh bends from far below the swing. It put the 1 dB points at tt at -21.8 and -15.5 dBm, 2.9 and 3.2 dB before the transistors.

### Transistor bench

benches/rx_blocker.sp is rx205 with a 607.5 MHz source in series with the 50 Ohm source, so the blocker's 7.5 MHz IF fills three periods of the 400 ns window from 123 ns, where the tone's 5 MHz IF fills two. tools/blocker.tcl reads the wanted gain of each output with the blocker present, the blocker level back from the source, and the blocker at the output, the input and the RF node. `make blocker-tran` runs it through blocker/easel_octet.toml, a configuration outside signoff/ that CI never runs, at tt and ss_hot for each code (sel of benches/receiver.inc). Each search is a run with the blocker at -40 dBm as the reference and then runs 2 dB apart until two levels lie either side of a 1 dB drop, which is interpolated on a log scale. The drop is the largest loss of any of the four outputs. Every search here needed three runs of 8 to 10 minutes, two at a time.

| Corner | Code | Model, dBm | Transistors, dBm | Model less transistors, dB |
|---|---|---|---|---|
| tt | H3 = 1 | -18.5 | -18.9 | +0.4 |
| tt | H3 = 5 | -11.7 | -12.3 | +0.6 |
| ss_hot | H3 = 1 | -19.1 | -19.8 | +0.7 |
| ss_hot | H3 = 5 | -13.0 | -13.8 | +0.8 |

The model figures are from `make blocker` at 259352e and the transistor figures from `make blocker-tran` at c6c88b2 (2026-12-21), both in the blocker notes with every run. ss_cold and ff_cold were not run on transistors.

### Where the transistors compress

The runs nearest each 1 dB point show the blocker at the differential output of amplifier 0 against L, the lower of its two output nodes, and the blocker at the amplifier's input (bi0 less bi4) and at the RF node.

| Corner | Code | Blocker, dBm | Drop, dB | Output over L | Lowest output node, V | Input, mV | RF node, mV |
|---|---|---|---|---|---|---|---|
| tt | H3 = 1 | -19 | 0.94 | 0.92 | 0.062 | 30 | 21 |
| tt | H3 = 5 | -13 | 0.65 | 0.80 | 0.099 | 25 | 36 |
| ss_hot | H3 = 1 | -19 | 1.44 | 0.94 | 0.053 | 28 | 26 |
| ss_hot | H3 = 5 | -13 | 1.47 | 0.88 | 0.076 | 26 | 51 |

- The outputs rest at vcm = vdd/4, so the lower node reaches ground first. At 1 dB it comes within 50 to 100 mV of ground, where the output NMOS leaves saturation, and the differential output stands at 0.8 to 0.94 of L.
- The input carries 25 to 30 mV, which the input pair, at a gm/Id near 12 /V, passes within a few percent of its small-signal gain.
- The RF node carries 1.7 to 2 times more blocker with the H3 = 5 code than with the H3 = 1 code at the same compression, so the switches do not set it.

The output stage therefore sets the compression, as the model assumes. The model's 1 dB points lie 0.4 to 0.8 dB above the transistors', and most of that is the wanted tone. The bench drives it at the 10 mV EMF of rx205, about 0.2 V at the outputs or a quarter of L, while the model takes it as small. A scratch run at tt with the H3 = 1 code and the wanted tone at 2 mV EMF (a copy of the deck with that source, through a scratch configuration at 506ff88, 2026-12-21) lost 0.72 dB at -19 dBm, against 0.94 dB with 10 mV and 0.72 dB from the model. With the slope of the 10 mV runs that puts the small-tone 1 dB point near -18.4 dBm, against -18.5 dBm from the model. A two-tone describing function of the tt limiter gives the same 0.2 dB for a 0.2 V wanted tone beside a 0.7 V blocker.
