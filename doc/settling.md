# Settling of the whole-receiver benches

rx205 and rx605 start the receiver from its operating point with the clock running from 0 and measure one 200 ns baseband period (one cycle of the 5 MHz tone) at the end of the transient. tools/baseband.tcl takes the window from its variable `start`, and the decks save from 2 ns before it (`tran 50p 327n 123n` for a window from 125 to 325 ns). The two must change together.

## RF node at the start

The operating point has every switch off. The RF node then sits far below the baseband nodes (0.14 V against 0.457 V at tt), and at the first LO pulses Cac takes its charge from the baseband capacitors. The bi nodes drop by about 45 mV and recover through the network with a time constant near 330 ns, the common-mode time constant of the eight CB and Cac through the network legs. S11 follows the bi level through the switch resistance, so it was still moving by 0.35 dB per 100 ns at the old window, which started at 400 ns. Gain hardly moves with it.

The decks now run an operating point first, take the level of bi0 from it and start the RF node there (`rf_start` and an `.ic` in benches/receiver.inc). The bi nodes then stay within 0.3 mV of their operating point over the whole run.

Before the change (rx205 at tt, decks of commit 3983c90 saving from 0, 2026-12-20):

| Window start (ns) | gain_db | s11_db | mean of bi (V) |
|---|---|---|---|
| 25 | 31.287 | -31.73 | 0.4189 |
| 50 | 31.778 | -29.00 | 0.4216 |
| 75 | 31.823 | -28.50 | 0.4242 |
| 100 | 31.821 | -28.14 | 0.4265 |
| 150 | 31.812 | -28.08 | 0.4308 |
| 200 | 31.808 | -27.69 | 0.4345 |
| 300 | 31.796 | -27.29 | 0.4403 |
| 400 | 31.822 | -26.94 | 0.4447 |

## Window

With the RF node started at the baseband level, rx205 was run at tt and at ff_cold (ff, 1.98 V, -40 C, low resistors and capacitors) from 0 to 600 ns with every output saved (2026-12-20, decks of this change saving from 0). Each row is a 200 ns window measured with the procedures of tools/baseband.tcl.

| Window start (ns) | gain_db, tt | s11_db, tt | gain_db, ff_cold | s11_db, ff_cold |
|---|---|---|---|---|
| 25 | 31.691 | -26.53 | 31.134 | -16.490 |
| 50 | 31.804 | -26.76 | 31.150 | -16.536 |
| 75 | 31.796 | -27.03 | 31.150 | -16.590 |
| 100 | 31.792 | -27.03 | 31.146 | -16.584 |
| 125 | 31.810 | -26.86 | 31.146 | -16.635 |
| 150 | 31.834 | -26.67 | 31.152 | -16.659 |
| 200 | 31.826 | -27.36 | 31.137 | -16.611 |
| 300 | 31.840 | -27.20 | 31.137 | -16.671 |
| 400 | 31.803 | -26.70 | 31.135 | -16.648 |

- Gain is within 0.05 dB of its late value from 50 ns at both corners.
- S11 at ff_cold is within 0.05 dB of its late value from 125 ns.
- S11 at tt never settles to 0.05 dB. Over window starts from 50 to 400 ns in 10 ns steps it scatters between -27.47 and -26.51 dB without a trend, and at ff_cold between -16.70 and -16.53 dB from 120 ns on. The reflected wave at tt is about 0.2 mV, so a few microvolts in the 205 MHz bin move it by tenths of a dB. We read this as the resolution of one 200 ns window, not as settling.

The window first started at 200 ns, 75 ns after the last systematic change. With the drawn core in every whole-circuit run the bench sum grew past its budget, so the window moved to 150 ns, still 25 ns after S11 at ff_cold settles to 0.05 dB and 100 ns after the gain does. The model bench then added one more whole-circuit run at every corner, and the window now starts at 125 ns (`tran 50p 327n 123n`), where S11 at ff_cold is within 0.05 dB of its late value and the gain has been settled for 75 ns. This saves 7 % of every rx205 transient and of the model's own run. With the window at 125 ns rx205 gave 32.676 dB, -26.947 dB and 0.2273 deg at tt and 32.861 dB, -13.254 dB and 0.1418 deg at ss_hot (gain, S11, sequence error; `signoff sim signoff/easel_octet.toml rx205 --corner C`, 2026-12-21), against 32.676 dB, -26.948 dB and 0.2275 deg, and 32.862 dB, -13.254 dB and 0.1447 deg with the window at 150 ns (the fresh-clone run at 3b79290). The figures of one run are good to about 0.03 dB in gain and 0.5 dB in S11 at tt.

## Run time and figures

ngspice reports wall time in this build (tools/runtime.tcl). Other simulations shared the machine with these runs, so the times bound the CPU time from above. Before is the decks of commit 3983c90 (rx205 saving from 0, which adds only output), after is the decks of this change, all with `signoff sim signoff/easel_octet.toml BENCH --corner tt` on 2026-12-20.

| Bench at tt | before | after |
|---|---|---|
| rx205 time (s) | 608 | 230 |
| rx605 time (s) | 870 | 512 |
| rx205 gain_db | 31.822 | 31.826 |
| rx205 s11_db | -26.94 | -27.36 |
| rx205 power_mw | 21.260 | 21.213 |
| rx205 sequence_error_deg | 0.49 | 0.42 |
| rx605 rejection_db | 7.299 | 7.314 |

The S11 of the old window was read on bi nodes still 13 mV below their level, and both values lie within the scatter of one window.

## rx605 window

rx605 reads gain alone, so its window may start earlier than rx205's. With the final circuit and the drawn core, rx605 was run at tt and ff_cold from 0 to 352 ns with every output saved (`signoff sim signoff/easel_octet.toml rx605 --corner C` with the deck saving from 0, 2026-12-21, commit 422e838). The rejection over a 200 ns window:

| Window start (ns) | rejection_db, tt | rejection_db, ff_cold |
|---|---|---|
| 50 | 8.720 | 9.083 |
| 75 | 8.724 | 9.146 |
| 100 | 8.725 | 9.100 |
| 125 | 8.724 | 9.068 |
| 150 | 8.724 | 9.040 |

The rejection is settled to 0.005 dB from 50 ns at tt. At ff_cold it scatters by ±0.05 dB around 9.09 dB with no trend, the resolution of one window. The rx605 window first started at 100 ns (`tran 50p 302n 98n`), which saved 14 % of each of its two transients.

The model bench adds one whole-circuit run at every corner, which took the bench sum past its budget, so the rx605 window then moved to 50 ns (`tran 50p 252n 48n`), where the table above shows the rejection settled. This saved another 17 % of each transient. The same rx605 deck at tt gave 8.7199 dB with the window at 50 ns against 8.7246 dB at 100 ns (`signoff sim signoff/easel_octet.toml rx605 --corner tt`, 2026-12-21).

## rx605 with the deep code

rx605 now runs a third transient with the deep code, where a 205 MHz tone of the same 10 mV EMF sits beside the 605 MHz tone. Both convert to 5 MHz, the 205 MHz tone into eigenmode 1 and the 605 MHz tone into eigenmode 3, and tools/baseband.tcl reads each from its own mode of the four outputs. The same transient gives the deep code's rejection, its conversion gain at 205 MHz and its S11, which rx205 would otherwise need a run of its own for.

With the deep code in place, rx605 was run at tt and ff_cold with every transient saved from 0 to 352 ns (`signoff sim` of a scratch copy of the deck saving from 0, 2026-12-21, at dc40874), and each row is a 200 ns window read with the procedures of tools/baseband.tcl:

| Window start (ns) | rejection_db, tt | rejection_deep_db, tt | gain_deep_db, tt | s11_deep_db, tt | rejection_db, ff_cold | rejection_deep_db, ff_cold | gain_deep_db, ff_cold | s11_deep_db, ff_cold |
|---|---|---|---|---|---|---|---|---|
| 20 | 8.679 | 10.704 | 31.685 | -21.70 | 9.192 | 11.320 | 31.170 | -15.23 |
| 25 | 8.715 | 10.700 | 31.728 | -21.78 | 9.187 | 11.316 | 31.191 | -15.30 |
| 30 | 8.727 | 10.686 | 31.756 | -21.84 | 9.176 | 11.302 | 31.203 | -15.33 |
| 40 | 8.724 | 10.656 | 31.788 | -21.92 | 9.163 | 11.301 | 31.208 | -15.35 |
| 50 | 8.720 | 10.642 | 31.803 | -21.96 | 9.153 | 11.292 | 31.208 | -15.38 |
| 75 | 8.724 | 10.641 | 31.812 | -22.01 | 9.108 | 11.292 | 31.204 | -15.38 |
| 100 | 8.725 | 10.643 | 31.813 | -22.02 | 9.198 | 11.301 | 31.204 | -15.39 |
| 150 | 8.724 | 10.643 | 31.814 | -22.02 | 9.227 | 11.310 | 31.210 | -15.36 |

- From 40 ns every figure is within 0.025 dB of its late value at tt, except S11, which is 0.1 dB short of it and inside the resolution of one window at tt.
- At ff_cold the figures scatter by ±0.05 dB from 40 ns on without a trend, and S11 is within 0.05 dB of its late value.
- Before 40 ns the H3 = 1 transient is not settled in mode 3. Its eigenmode-3 gain reads 27.588 dB from 25 ns against 27.530 dB from 50 ns at tt, although its smallest single output has settled, so the deep code's rejection is 0.06 dB high there.

Each rx605 transient therefore starts its window at 40 ns (`tran 50p 242n 38n`, `start_rx605` in tools/baseband.tcl), which saves 10 ns of each of the three transients. The model bench reads gain alone from its rx205 run, which the table of the window section shows settled from 50 ns, so it now runs that deck with `tran 50p 252n 48n` and a window from 50 ns in place of rx205's own 123 ns. This saves 75 ns of the model bench's transient at every corner. rx205 itself keeps its window at 125 ns, which its S11 at ff_cold needs. Its output distortion needs it too: at ss_hot HD2 reads -63.7 dBc from 100 ns against -70.7 dBc from 125 ns, as the offset of the outputs is still settling (layout notes, Bench time). At ss_cold, the corner of the largest model error, the model bench gave 33.657 dB for the output farthest from the model with the window at 50 ns, and rx205 33.687 dB for the same output with its window at 125 ns, so the error of the model_agreement row reads 0.413 dB against 0.443 dB (`signoff sim signoff/easel_octet.toml model --corner ss_cold` and `... rx205 --corner ss_cold`, 2026-12-21, at c9de291). At tt the two windows agree to 0.007 dB (32.736 against 32.743 dB). With the window at 50 ns the model bench gave model errors of -0.11, -0.34, -0.41 and +0.17 dB at tt, ss_hot, ss_cold and ff_cold (2026-12-21, at 7484801 and c9de291), against -0.12, -0.36, -0.46 and +0.18 dB in the fresh-clone run at 8e4f1a4 with the window at 125 ns.

At tt the deck of the earlier window (two transients from 48 ns, commit f133685) and the present one (three transients from 38 ns) ran side by side on 2026-12-21 (`signoff sim` of the bench and of a scratch copy of the earlier deck, `--corner tt`):

| Run at tt | Simulated | Time |
|---|---|---|
| rx605, two codes, window from 50 ns | 2 x 252 ns | 400 s (wall) |
| rx605, three codes, window from 40 ns | 3 x 242 ns | 651 s (wall) |
| rx205 deck in the rx205 bench, window from 125 ns | 327 ns | 323 s (wall) |
| rx205 deck in the model bench, window from 50 ns | 252 ns | 227 s (CPU) |

The third transient costs about 250 s at tt, and the shorter windows win back about 25 s in rx605 and about 95 s in the model bench at every corner. amp_loop, which now opens the loops under three codes, took 79 s at tt against 59 s for the two-code deck (run at different times). At the other corners the three-code rx605 took 437 s (ss_hot), 419 s (ss_cold) and 755 s (ff_cold) with other simulations on the machine. From these runs we expect the bench sum of CI to grow by about 12 minutes, from 82 to 92 minutes to 94 to 104, so it may pass the 100-minute budget at the top of that range. No other window in these notes can start earlier without moving a binding row by more than 0.05 dB. rx605 at tt gave 8.7241 dB and 10.656 dB with the window at 40 ns against 8.7199 and 10.642 dB at 50 ns.

The eigenmodes are orthogonal over the four outputs, but any asymmetry of the outputs leaks one mode into the others. With the 605 MHz tone alone (H3 = 1 code, tt) the modes 1, 5 and 7 lie 52 to 62 dB under mode 3. In the deep code's transient the modes 5 and 7, which no tone drives, lie 52 to 61 dB under mode 1 and 37 to 46 dB under mode 3 at tt.

The two tones do not disturb each other's reading. The deep code was run at tt with the 605 MHz tone alone and with the 205 MHz tone alone (scratch deck with the rx605 sources, windows from 50 ns, 2026-12-21), and against the two-tone transient of the settling run above:

| Figure at tt, deep code | two tones | one tone |
|---|---|---|
| 605 MHz gain, mode 3 | 16.888 dB | 16.893 dB |
| 205 MHz gain, mode 1 | 31.803 dB | 31.804 dB |
| S11 at 205 MHz | -21.96 dB | -21.94 dB |

With the 205 MHz tone alone, mode 3 lies 102 dB under mode 1, and the smallest single output reads 31.791 dB, 0.013 dB under mode 1.

## Ring start-up

lo_startup runs each of its twelve starting states for a fixed time and counts the pulses over the last LO period: seven with the clock held low until 1 ns, and five with it running from 0.2 ns. For the seven held-clock states we counted the pulses over the period ending at 11, 16, 21, 26, 31, 41 and 51 ns in the 51 ns runs of `signoff sim signoff/easel_octet.toml lo_startup --corner C` at tt, ss_hot, ss_cold and ff_cold (2026-12-21, at 87a4663 and 17bb84a). Every state held at full supply shows one pulse from 11 ns on at all four corners, and the supply ramp from 16 ns on. The runs stop at 31 ns, 15 ns after the last state settles. For the ring of 47eca7f, scratch ngspice copies of the bench with one case a deck (2026-12-22) show exactly one rise over the eight outputs in every 625 ps slot of the clock from 3.0 ns on in all five running-clock cases at all four corners, and from 10.0 ns on in the supply ramp. At 31 ns the bench counts two pulses with the planted fault lo_reg_kill_a_on_vdd (tt, on a patched copy of 47eca7f).

## LO emission window

lo_emission starts the RF node and every bi node at vdd/4, lets the ring start and reads rf_in over eight LO periods from 20 ns. We ran a scratch copy of the deck of 184d820 with the transient taken to 100 ns at tt and ss_hot (`signoff sim` of a scratch configuration holding that copy), and measured the lines with tools/emission.tcl over four windows of eight periods each:

| Window (ns) | Below 1 GHz, tt | From 1 to 6.4 GHz, tt | Below 1 GHz, ss_hot | From 1 to 6.4 GHz, ss_hot |
|---|---|---|---|---|
| 20 to 60 | -74.81 | -39.54 | -76.62 | -36.79 |
| 30 to 70 | -74.61 | -39.54 | -76.83 | -36.79 |
| 40 to 80 | -74.51 | -39.54 | -76.94 | -36.79 |
| 60 to 100 | -74.43 | -39.54 | -77.04 | -36.79 |

The figures are in dBm. The lines above 1 GHz do not move from 20 ns on, and the largest line below 1 GHz (800 MHz) moves by less than 0.5 dB, about 17 dB under its limit. The window therefore starts at 20 ns, and the bench takes about 60 s of ngspice time at tt against 122 s for the 100 ns copy.
