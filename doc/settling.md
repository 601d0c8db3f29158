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

The model bench adds one whole-circuit run at every corner, which took the bench sum past its budget, so the rx605 window now starts at 50 ns (`tran 50p 252n 48n`, `start_rx605` in tools/baseband.tcl), where the table above shows the rejection settled. This saves another 17 % of each transient. The same rx605 deck at tt gave 8.7199 dB with the window at 50 ns against 8.7246 dB at 100 ns (`signoff sim signoff/easel_octet.toml rx605 --corner tt`, 2026-12-21).
