# easel-octet

easel-octet is an eight-phase passive mixer-first receiver front end for a 200 MHz industrial telemetry band, on SKY130 at 1.8 V. The antenna port drives eight nfet_01v8 switches directly. Each switch connects the RF node to its own 60 pF baseband capacitor for one eighth of the 5 ns LO period. Four fully differential class-AB amplifiers and a circulant-symmetric resistor network around them set the input match and the baseband gain. The termination that the mixer sees at LO harmonic k is the k-th DFT eigenvalue of the network's circulant, so one code matches the input at 200 MHz while a second code also lowers conversion at 600 MHz, and a third, deep code lowers it further, in place of feed-forward harmonic recombination.

```
 clk_in 800 MHz ──> clk_split ──clk_p/clk_n──> lo_ring ──lo0..lo7──> lo_predriver ──lob0..lob7──┐
                                                                                625 ps, 200 MHz │
                                                                   ┌────────────────────────────┘
                                                                   v
 rf_in ──────────────────────────────────────────────────> mixer_core ──bi0..bi7──┐
                                       (Cac, final drivers, 8 switches, 8 CB)     │
                                                                                  v
                                           ┌──────────── bb_amp x4 <──────────────┤
                                           │   inp = bi_j, inn = bi_(j+4)         │
                                           v                                      │
                         bo0..bo7 ──> csb_network (code0..code14) ────────────────┘
                            └──> bb_p0..3, bb_n0..3 to the next stage
 ibias 20 uA ──> bias ──> amplifier bias currents, vcm = vdd/4
```

## Results

The datasheet (doc/datasheet.md) gives the pins, the operating conditions, minimum, typical and maximum of every figure, the control interface, the baseband outputs, the gain under three laws of the bias current and the plots. Every figure below comes from the sign-off run `signoff run -j 4 signoff/easel_octet.toml` at commit 47eca7f (2026-12-22). Its spec group ends OPEN only through the rows amp_gain_hot_low_supply and emission_above_1ghz, which carry out_of_reach, and its five planted faults are caught. The drawn blocks did not change since `signoff run` of mixer_core.toml, bb_amp.toml and csb_phase.toml ended in SIGNOFF PASS for each at aabb369. The three drawn blocks, mixer_core, bb_amp and csb_phase, are simulated as their extracted layouts (capacitance only, layout/extract.tcl) in every bench that holds them, and every other block as its schematic netlist with junction areas and estimated wire loads. "Worst" is the worst value over the corners tt, ss_hot (1.62 V, 85 C), ss_cold (1.62 V, -40 C) and ff_cold (1.98 V, -40 C), or over 30 mismatch samples at tt.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Sequence error, 205 MHz, H3 = 1 code | at most 5 deg | 0.25 deg | ff_cold | rx205 |
| S11 at 205 MHz, H3 = 1 code | at most -10 dB | -15.4 dB | ss_hot | rx205 |
| Conversion gain at 5 MHz | at least 20 dB | 32.3 dB | ff_cold | rx205 |
| 605 MHz conversion, H3 = 5 below H3 = 1 | at least 5 dB | 8.18 dB | ss_hot | rx605 |
| Total power | at most 28 mW | 21.8 mW | tt | rx205 |
| Model against transistors, conversion gain | at most 1 dB | 0.21 dB | ss_cold | model |
| Noise figure, estimate (stretch) | at most 10 dB | 9.09 dB | ss_hot | model |
| H3 ratio, H3 = 5 code | at least 4 | 5.30 | tt, sample 24 of 30 | csb_ac, every phase and amplifier extracted |
| Differential loop phase margin, three codes, LO running (mixer as 480 ohm on each baseband node) | at least 55 deg | 66.2 deg | ff_cold | amp_loop |
| Common-mode loop phase margin, three codes, LO running (mixer as 480 ohm on each baseband node) | at least 55 deg | 61.3 deg | ff_cold | amp_loop |
| Amplifier input noise at 5 MHz | at most 4 nV/rtHz | 2.46 nV/rtHz | ss_hot | amp_noise, also in bb_amp.toml |
| Pulses in the ring after power-up | exactly 1 | 1 | every case and corner | lo_startup |
| Logic bench failures | 0 | 0 | Icarus | csb_ctrl and the model, logic |
| Outputs unknown after reset | 0 | 0 | Icarus | csb_ctrl, logic |
| csb_ctrl setup slack, slow and fast, 5 % derate | at least 0 ns | 8.81 ns | slow | routed csb_ctrl, flow |
| csb_ctrl hold slack, slow and fast, 5 % derate | at least 0 ns | 0.0999 ns | fast | routed csb_ctrl, flow |
| Routing and antenna violations | 0 | 0 | | routed csb_ctrl, flow |
| 605 MHz conversion, deep below H3 = 1 | at least 10 dB | 10.12 dB | ss_hot | rx605 (own row) |
| S11 at 205 MHz, deep code | at most -10 dB | -14.5 dB | ss_hot | rx605 (own row) |
| Conversion gain, deep code | at least 20 dB | 31.7 dB | ff_cold | rx605 (own row) |
| Output HD2 and HD3 at 5 MHz, worst pair | at most -35 dBc | -61.9 dBc | ss_cold, HD3 | rx205 (own rows) |
| Amplifier gain, H3 = 1, H3 = 5 and deep loads | 20 to 35 V/V | 24.5 to 30.2 V/V | ss_hot to ss_cold | amp_gain (own rows) |
| Amplifier lag at 5 MHz, three loads | at most 3 deg | 2.53 deg | ss_hot, deep load | amp_gain (own rows) |
| Gain ratio, H3 = 1 over H3 = 5 load | at most 1.25 | 1.087 | ss_hot | amp_gain (own row) |
| Swing under the deep load over the H3 = 5 load | at least 0.9 | 0.982 | tt | model (own row) |
| Code bits against their binary weights | at most 2 % | 0.084 % | ss_hot | csb_legs (own row, also in csb_phase.toml) |
| Transparent register cleared at start-up | at most 625 ps | 194 ps | ss_cold | lo_startup (own row) |
| Baseband and amplifier common mode after power-up | at most 50 mV | 22.8 mV | ff_cold | bb_startup and amp_startup (own rows) |
| Clock skew | at most 20 ps | 13.2 ps | ss_cold | lo_phase (own row) |
| Clock duty | 47 to 53 % | 49.0 % | ss_cold | lo_phase (own row) |
| Switch gate overlap | at most 0 ps | -1.9 ps | tt | lo_phase (own row) |
| Switch gate gap, as the least overlap | at least -20 ps | -15.0 ps | ss_hot | lo_phase (own row) |
| H3 ratio at every corner, no mismatch | at least 4 | 5.35 | ff_cold | csb_ac (own row) |
| LO lines at rf_in below 1 GHz | at most -57 dBm | -64.1 dBm | ff_cold, 800 MHz | lo_emission (own row) |
| LO lines at rf_in from 1 to 6.4 GHz | at most -47 dBm | -43.2 dBm, out of reach | ff_cold, 4.8 GHz | lo_emission (own row, pending) |
| Switch resistance | at most 15 ohm | 13.9 ohm | ss_hot | mixer_ron (own row, also in mixer_core.toml) |
| Sign of Im(Y_B,1), one leg-6 bit | -1 (inductive) | -1 | every corner | csb_ac (own row) |
| Amplifier gain at ff, 1.62 V, 85 C, low passives | at least 20 V/V | 19.8 V/V, out of reach | that crossing | amp_gain (own row, pending) |

With the LO stopped (every switch off, as before the clock arrives) the differential margin is below 55 degrees under every code: 41.4 to 41.7 degrees under H3 = 1, 46.5 to 47.9 under H3 = 5 and 47.1 to 49.0 under the deep code over the four corners, and the loops stay stable (copies of the amp_loop decks of the sign-off run at 47eca7f with the eight 480 ohm stand-ins opened, 2026-12-22).

At typical the same run gives 32.9 dB of conversion gain, S11 of -27.2 dB, 21.8 mW and a sequence error of 0.09 deg (rx205), and 8.55 dB (H3 = 5) and 10.45 dB (deep) of 605 MHz rejection (rx605). The model's gain error at the four corners is 0.05, 0.15, 0.21 and 0.17 dB in magnitude (tt, ss_hot, ss_cold, ff_cold), and its noise-figure estimate at one output pair is 8.26, 9.09, 8.54 and 7.65 dB. The LO lines at rf_in from 1 to 6.4 GHz are -45.4, -47.4, -46.5 and -43.2 dBm at the four corners (lo_emission). The drawn amplifier measures 249.0 x 246.3 um and the drawn network phase 70.5 x 116.6 um, and both pass the kit's KLayout DRC deck and Magic's full rules and match their schematics in LVS (doc/layout.md). The core measures 400 x 892 um, and its extracted RF node carries 2.02 pF at tt.

With no RF tone each phase change of the LO puts a glitch on rf_in. The register and predriver sizes hold the gap between adjacent switch gates within 0 to 20 ps at every corner (1.9 to 15.0 ps, row gate_gap), which lowered the LO lines above 1 GHz by 1.3 to 10.6 dB, but they stay above -47 dBm except at ss_hot. Faster gate edges and dummy switches on the RF node did not lower them further, and the row is recorded as out of reach with three attempts (doc/attempts, doc/emission.md for the whole receiver against the short bench).

The amplifier carries a cross-coupled lead network from each output to the opposite output gate, which wins back the lag that the drawn folding nodes add (3.38 deg under the deep load at ss_hot without it), and its CMFB error pair runs at 3 uA to keep the common-mode margin (doc/amplifier.md). The whole-receiver decks factor their matrix with KLU, and the extracted amplifier and phase are merged where the netlist allows, so rx205 at tt takes 524 s of ngspice time on the extracted cells against 446 s on their schematics with the default solver, run side by side at c5a8075 (doc/layout.md, Extracted cells in the whole circuit).

A fresh-clone `.ci/run` at d4c584c, with an empty HOME and nothing else on the machine, passed (542 passed, 0 failed) in 1140 s, with SIGNOFF PASS for mixer_core, bb_amp and csb_phase and SIGNOFF OPEN for easel_octet, only through its two out_of_reach rows. Its bench sum was 2838 s (47 min) against the 100 min of the plan. The same benches summed 8809 s (147 min) at 81a9e85 on the machine of an earlier session, where rx205 took 1540 s over the four corners against 450 s here and the ratio of ff_cold to the other corners was the same, so the machine accounts for most of the difference. At tt the operating point of rx205 and rx605 now converges only through ngspice's transient fallback, which signoff notes; with the register of e389214 gmin stepping converged. The transients settle from that point, and lo_startup shows every starting state reaching one pulse within 10 ns, long before the windows; the cause is open in signoff/pending.

The transistor blocker bench (`make blocker-tran` at 4300867, on the schematic baseband of that commit) puts the 1 dB point under a 607.5 MHz blocker at -18.8, -12.1 and -10.6 dBm at tt for the H3 = 1, H3 = 5 and deep codes, and the model lies within 0.6 dB of it at tt and ss_hot (doc/model_blocker.md). It has not been run at ss_cold and ff_cold, nor on the drawn baseband, which stands in signoff/pending.

The receiver tunes with its clock from 720 to 880 MHz of clk_in (LO 180 to 220 MHz, rf_in 185 to 225 MHz). `make lo-range` at 23129e1 holds every row of rx205, rx605, lo_phase and lo_startup at both edges at every corner, with rx205 at reltol = 1e-4 (doc/lo_range.md). The closest figures to their limits are the deep rejection at ss_hot, 10.14 dB at both edges against 10 dB, the gate gap at ss_hot, -17.7 ps at 880 MHz against -20 ps, and the deep code's S11 at ss_hot, -14.1 dB at 880 MHz. The model holds from 150 to 260 MHz of LO at every corner (`make lo` at 4c2ade7, doc/model_lo.md), but its S11 differs from the transistors' by up to 12.6 dB, and no transistor run was made outside 720 to 880 MHz.

Eight planted faults are caught: three in circuits (tests/faults, aimed at the corner row of h3_ratio, startup and the amplifier gain, the last of which moves the model's gain, model notes), three in layouts (a mixer switch a finger short, an amplifier feedback strip drawn short and a network switch a finger short, each caught by LVS) and two in the logic (a frame one bit short and a code register left out of reset). signoff/pending, which CI prints, holds what is not met: the amplifier-gain row at the hot, low-supply crossing with its four recorded attempts, the gain window at three more crossings outside the locked corners, for the same reason, the 3 % code accuracy of the plan with its three attempts, the blocker bench at the cold corners, the LO lines from 1 to 6.4 GHz at rf_in with their three attempts, the plan's port list of lo_reg, which the built register no longer matches, and the operating point at tt. The first and the last are rows of a signoff configuration and both carry out_of_reach, so `signoff run signoff/easel_octet.toml` ends in SIGNOFF OPEN.

## Blocks

| Cell | View | Contents |
|---|---|---|
| clk_split | xschem/clk_split.sch | inverter and buffer paths with cross-coupled res_high_po |
| lo_reg, lo_start | xschem/ | dynamic register whose sampling the registers one and three stages ahead can kill, NOR start-up |
| lo_ring | spice/lo_ring.spice | eight lo_reg and lo_start |
| lo_predriver | xschem/lo_predriver.sch | three inverters per phase from lo_j to the active-low lob_j |
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | Cac, eight final drivers, eight 150/0.15 um switches, eight CB; drawn in Magic |
| bb_amp | xschem/bb_amp.sch, layout/bb_amp.tcl | lvt PMOS folded cascode, Monticelli class-AB output, resistive-sense CMFB, cross-coupled lead network; drawn in Magic |
| bias | xschem/bias.sch | mirrors of the bench current, vcm divider |
| csb_phase | xschem/csb_phase.sch, layout/csb_phase.tcl | 19 switched res_high_po legs of one output phase, each bit made of parallel unit strips, code fields of 5, 4, 2 and 4 bits on legs 0, 3 and 5, 2 and 6; drawn in Magic as one array of split unit strips |
| csb_network | spice/csb_network.spice | eight csb_phase as a circulant |
| easel_octet | spice/easel_octet.spice | the whole front end |
| csb_ctrl | rtl/csb_ctrl.sv, flow/ | SPI slave with the mode register (H3 = 1, H3 = 5 and deep codes) that drives code0 to code14, through the stock OpenROAD flow on sky130hd |
| easel_octet_model | model/easel_octet_model.sv | real-number harmonic LTI model of the front end, run in Icarus Verilog |

The code table in spice/csb_codes.spice is generated by tools/csb_code.tcl from the design equations of Reconfigurable Passive Mixer-First Receivers (Section 2.4.2), with the amplifier gain measured under each code's own load and the conductance of every code bit measured by csb_legs (`make codes`, doc/codes.md). `make crossings` runs the short benches once at the five crossings of the specification's ranges, outside CI, and writes doc/crossings.md. `make lo-range` runs rx205 (at reltol = 1e-4), rx605 and copies of lo_phase and lo_startup with the clock at four times the LO, at both clk_in edges (LO_RANGE, 720 and 880 MHz by default) at every corner, outside CI, and writes doc/lo_range.md with every row of those benches at each edge and model/lo_range_transistors.txt. `make emission-receiver` runs the whole receiver at tt with no RF tone (emission/easel_octet.toml, outside CI) beside lo_emission, the short bench of the LO lines at rf_in, and writes doc/emission.md. `make outputs` runs rx205 at the four corners with reltol = 1e-4 (outputs/easel_octet.toml, outside CI) and writes doc/outputs.md with the LO ripple, offset, common mode, HD2 and HD3 of each output pair. `make layout` draws the core, the amplifier and the network phase with layout/mixer_core.tcl, layout/bb_amp.tcl and layout/csb_phase.tcl and extracts each with layout/extract.tcl into build/layout/ (`make layout-CELL` does one), and doc/layout.md describes the floorplans (plots: `make layout-png`). doc/amplifier.md describes the amplifier and its headroom, doc/settling.md the window of the whole-receiver benches, doc/porting.md the changes from the 45-nm SOI receiver, doc/design_review.rst the review of the plan and doc/failures.md the failures met in design.

The model (doc/model.md) takes Rsw, the RF node capacitance, the effective on-time of the switches, CB, Cac, A and its lag under each code's load, the bit conductances and the noise of the amplifier and the network from block benches at the corner it stands for. `make s11`, `make lo` and `make blocker` sweep it at every corner, outside CI, and write doc/model_s11.md, doc/model_lo.md and doc/model_blocker.md with their plots. `make lo` tunes the LO with the tones 5 MHz above it and its third harmonic, and draws the transistor points of `make lo-range` beside its curves. `make blocker-tran` runs the whole receiver with a 607.5 MHz blocker beside the 205 MHz tone at every corner (blocker/easel_octet.toml, outside CI), finds the 1 dB point of each code, and `make blocker` sets it beside the model's. doc/attempts holds the records of the attempts at the amplifier-gain row that stays out of reach. The control logic (doc/logic.md) has its code table, rtl/csb_modes.svh, generated by tools/csb_code.tcl together with spice/csb_codes.spice, and doc/flow.md describes its OpenROAD run. `make plots` and `make datasheet` redraw the loop-gain plot and fill doc/datasheet.md from the values of a finished sign-off run.

## Set-up

The flow needs ngspice, xschem, Magic, Tcl with tcllib, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, GNU time (/usr/bin/time), the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. gnuplot (Debian's gnuplot-nox) draws the plots of the make targets that CI does not run. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

- `make` netlists every leaf from xschem, draws and extracts the drawn cells, and runs rx205 at typical, printing gain, S11, power, sequence error and the output figures.
- `make test` runs the project's own tests, draws and extracts the three drawn cells, and then runs `signoff run` on each configuration in signoff/: easel_octet.toml (the whole receiver, with the extracted core, amplifiers and network phases in every bench), mixer_core.toml (the drawn core, with DRC, LVS and its switch-resistance row), bb_amp.toml (the drawn amplifier, with DRC, LVS and its noise row) and csb_phase.toml (the drawn network phase, with DRC, LVS and its code-weight row).

`.ci/run` installs the system packages, calls `make test` and prints the run time of each bench and their sum. ngspice in this build reports wall time, so for a deck the sum counts that wall time, an upper bound of its CPU time. The command benches (model, logic, flow) print the CPU time of the programs they run.
