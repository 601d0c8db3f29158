# Design failures

Each entry is a failure met while the first-cut circuits were designed at typical, with its cause and fix. Figures of a failed version come from scratch ngspice runs of that version, which are not kept. Figures of the fix come from the bench named beside them.

## LO path and mixer

- **Slow register output.** The first output gate of lo_reg was a NOR of the stored node and clkb with 2 um series PMOS. Clock to output took 240 ps at tt and lo reached only 1.28 V within a pulse. The gate became a NAND of the stored value and clk followed by an inverter, which takes 137 ps at tt and 200 ps at ss_cold.
- **Adjacent lo pulses overlapped.** With 1 um NAND PMOS, lo_j fell 63 ps after lo_j+1 rose (tt, mid-supply). A 2.5 um NAND PMOS and a 2 um output NMOS make the fall faster than the next rise.
- **Clock splitter skew and latch-up.** With pfet_01v8 the skew reached 25 to 60 ps at ss_cold, because the N/P strength ratio moves from 2.4 to 3.5 across corners. Cross-coupled resistors of 1.6 to 2.3 kOhm against 0.42 to 0.6 um drivers latched the splitter at ss_cold. We moved to lvt PMOS, equal drivers in both paths, 2 kOhm resistors and a first-stage PMOS sized to centre the duty.
- **Over-skewed driver chain.** A switch driver chain that alternated strong PMOS and strong NMOS stages shrank the gate pulse to 405 ps at ss_cold and left a 137 ps gap at tt. A near-balanced chain with a slightly weak last PMOS fixed it.
- **Switch too narrow.** At W = 110 um the switch measured 11.7 ohm at tt and 19.9 ohm at ss_hot, over the 15 ohm budget. W = 150 um gives 8.7 and 14.7 ohm (mixer_ron). The RF node capacitance grows to 1.17 pF at tt and the drivers draw 0.97 mA instead of 0.8 mA.
- **Two pulses from a running clock.** With clk_in already running when odd registers held a state (first edge at 0.2 ns), lo_startup counted two pulses at ss_cold from {1, 3}, {1, 5}, {1, 3, 5}, {1, 3, 7} and {3, 5}, and at ss_hot from {1, 3} (`signoff sim ... lo_startup` at 621b796). The kill took qb of the registers two and four stages ahead, which share the register's clock, so it cut a held output only after it had risen, and the transparent register behind took the runt and kept it. A wider kill PMOS (1 or 2 um) cleared {1, 3, 5} but not {1, 3}. The kill now acts while a register samples: it takes empty (not held) of the registers one and three stages ahead, which hold then, through two series NMOS in the clocked pull-down and two PMOS behind the clk PMOS, so nothing acts on a holding register. Taking held_b itself as the kill loaded the dynamic node and stopped the ring at ss_cold, and a NOR of held in each register loaded held and widened the gate gap at ss_hot and 220 MHz of LO to 35 ps or more; a 0.42 um inverter on held drives the kill lines instead. The series kill devices at 1 um still widened that gap from 19 to 29 ps, because at ss_hot the sampling ends just before the next clock edge: 2 um kill NMOS, a 1 um clock NMOS and a 1.2 um held PMOS bring it to 18 ps (scratch ngspice copies of lo_phase, 2026-12-22).
- **Operating point at tt only through the transient fallback (open).** With the register of 47eca7f, dynamic and true gmin stepping and source stepping fail for rx205 and rx605 at tt, and ngspice falls back to a transient operating point, which signoff notes. The same deck with the register and ring of e389214 converges by dynamic gmin stepping, and nodesets of every register's held_b, held, empty, qb and lo did not help (scratch op runs, 2026-12-22). rshunt = 1e12 lets it converge by gmin stepping; the configuration of make outputs carries it, and the sign-off configuration does not yet. Every row holds, and the ring reaches one pulse within 10 ns from any state, long before the windows; the cause is listed in signoff/pending.
- **Linearize hid earlier vectors.** In lo_phase, vectors made before `linearize` vanished because it switches the current plot. vdd is now linearized with the outputs.
- **Baseband level pulled down at start-up, S11 still moving.** rx205 and rx605 measured from 400 ns, yet S11 still moved by 0.35 dB per 100 ns there (-28.50 dB from a window at 75 ns, -26.94 dB at 400 ns, tt). The operating point has every switch off and leaves the RF node at 0.14 V, so Cac drew about 45 mV from the baseband capacitors at the first LO pulses, and the bi nodes recovered with a time constant near 330 ns, still 10 mV short at 600 ns. The decks now start the RF node at the operating level of bi0, the bi nodes stay within 0.3 mV, and the window starts at 200 ns.

- **Gate gap 68.8 ps at ss_hot, LO lines at -36.8 dBm.** With no RF tone each phase change put a glitch on rf_in, and the lines at multiples of 1.6 GHz reached -39.5 dBm at tt and -36.8 dBm at ss_hot (lo_emission). The gap between adjacent gates, the difference of two 450 to 700 ps paths, was 25 to 69 ps at tt, ss_hot and ss_cold but 5.5 ps at ff_cold, and any single size moved it at every corner in nearly the same proportion. Register and predriver sizes chosen together from ten sensitivities hold it at 2.1 to 15.5 ps at every corner, and the lines fell to -45.2 to -47.2 dBm (-43.1 dBm at ff_cold). The rest is recorded as out of reach (emission attempts in doc/attempts).
- **Widening the drivers alone did not lower the lines.** Doubling the final inverters and predriver stages 2 and 3 sharpened the gate rise from 71 to 43 ps at tt, but with the gap still at 23 to 69 ps it left the lines at -39.1 dBm at tt and -34.4 dBm at ss_hot (scratch runs, not built). The gap has to be in its band before edge speed counts.
- **Half-size dummy switches raised the lines.** Dummies of 75/0.15 um on the RF node, driven by an ideal complement of each gate, gave -37.2 dBm at tt against -45.3 dBm without them. The switch's charge goes mostly to CB, not to the 50 ohm side, so the dummies over-compensated. Dummies were not built.

## Mixer core layout

- **Finger-by-finger extraction slowed every whole-circuit run.** Magic's flat extraction gives each switch finger its own device (288 transistors where the schematic has 24), and rx205 at tt took 979 s on it against 608 s on the schematic. layout/extract.tcl extracts the same layout with parallel devices merged, which brings a 100 ns run back to within about 10 % of the schematic's time, and both configurations simulate that netlist.
- **Extracted netlist in a new order on every run.** Magic numbered the wiring capacitors and devices of the extraction in a different order each time, and rx205 at ff_cold and ss_cold moved by up to 0.1 dB in gain and 0.4 deg in sequence error between otherwise identical runs. The extraction also left its .ext file in the source tree, where it was once committed. layout/extract.tcl now works in build/layout and writes every element sorted by its nodes and value, so two extractions are byte-identical and two rx205 runs at ff_cold agree to the last digit.
- **RF node twice the plan's estimate.** The extracted RF node carries 2.02 pF at tt against 0.77 pF for the schematic devices alone. The Cac bottom plate over the substrate gives 0.76 pF and the drain-to-source coupling of the switch fingers 0.26 pF. With three bits the leg-6 field could not hold the complex match that the H3 = 5 code then needed, so leg 6 got a fourth bit (design review R9).

- **CB and Cac columns left open.** The first layout placed the m4 tabs that join the MIM top plates from a row pitch of 32.8 um, read off a 2-row test array. The generator's row pitch is 31.6 um, so the tabs missed the plates and LVS found 35 separate top plates in place of 9 capacitors. The script now takes the array size as 33.06 nx - 1.2 by 31.6 ny um, which is what the generator draws.
- **Via1 on the finger strips.** The generator's source and drain strips are 0.23 um of m1, narrower than a via1 landing, and Magic flagged via.5a at every finger. Each via1 now sits on a 0.3 um m1 pad that overlaps the strip by 0.05 um at both ends.

## Amplifier layout

- **Capacitor tabs too close to the bottom plate.** The first m4 tab that brings each MIM top plate to the channel dropped to m3 0.5 um beyond the bottom plate, against 1.34 um for unrelated m3 (capm.11, capm.2b). The via3 now sits 1.6 um beyond the plate.
- **Drain and source stubs one strip apart.** With stubs at every end strip, the four-finger output NMOS and the 0.25 um dummies put a drain stub 0.54 um from a source stub, and both DRC decks flagged m3 spacing at every such device. Drain stubs now keep three strips from any source stub, and devices of two fingers or fewer take their drain stub past the last strip.
- **Series strips raised the gain.** Resistors first drawn as two strips in series passed LVS, but each strip adds its own head resistance in the kit's model, and A rose from 27.4 to 30.1 at ss_hot with the lag under the deep load at 3.05 degrees. Every resistor short enough for its row is now one strip, and A and the lag match the schematic and the budget.
- **RTAIL could not be drawn.** res_high_po 7.64/0.31 has a body under the 0.35 um minimum length (P+ poly.1a) and its heads come 0.15 um apart on li (li.3). At 0.5 um, the generator's shortest, Magic still finds a sliver of body under 0.35 um, so it is now 9.04/0.6, which the kit's model puts at the 68.0 ohm of 7.64/0.31 at tt (a one-resistor operating point at 27 C), so the tail current holds.

- **Extracted cells slowed the whole receiver.** With the amplifier and the phase extracted, every coupling kept and every half strip its own resistor, rx205 at tt took 1.8 times its schematic time (543 against 306 s with KLU, side by side at c6005c8), past the 1.3 times of the plan. Switch fingers are merged, couplings under 0.5 fF left out of the two cells, the strings of one bit written as one string with M, and the whole-receiver decks factor with KLU, which brought it to 1.18 (layout notes, Extracted cells in the whole circuit). The AC benches amp_loop and csb_ac still take about 1.3 times as long, and the fresh-clone CI run at 54e71aa summed 123 min of bench time against 100, which stays on the pending list.

## Network phase layout

- **Extraction named another resistor model.** Magic extracts a 0.35 um res_high_po strip as sky130_fd_pr__res_high_po_0p35, the kit's fixed-width name, where the schematics use the scalable sky130_fd_pr__res_high_po. The kit defines the fixed-width name as the scalable model at that width, and a one-resistor operating point at tt gives 61.95 kOhm for 0.35 x 61.3 um under either name. layout/extract.tcl writes such strips under the scalable name with their width, so the extracted view names the same model as the schematic. A 13.7 % difference seen while the phase was drawn was not reproduced by that run.
- **Split single-strip bits read light.** Design review R32 allows the five single-strip bits to be split into two half strips in series. Each half has its own heads, so a split bit reads 1.58 % more resistance than a whole strip at 27 C and 1.72 % at -40 C (scratch ngspice runs of the kit model). code_weights compares every bit with code0, so it would have spent most of its 2 % on this. Every unit strip is split instead, which keeps code_weights at 0.027 to 0.084 % over the four corners and makes the unit 1.4 % lighter than on the schematic (15.77 against 16.00 uS at tt, csb_legs).

## Amplifier and network

- **False operating point through vcm.** Bench loads and the 480 ohm mixer stand-ins returned to the bias block's vcm divider (4.8 kOhm Thevenin). In amp_gain the operating point came out with the outputs at vdd, and in one csb_ac mismatch sample ngspice settled with vcm and every baseband node near 0.13 V (h3_ratio 2.55). The loads then returned to an ideal buffered copy of vcm, and nothing on the chip draws DC current from vcm.
- **Buffered vcm held the baseband nodes off their own level.** The buffer of the previous entry is an ideal amplifier and a DC path that the chip does not have. Through the 480 ohm stand-ins it pulled the bi nodes of amp_loop and csb_ac to 0.4507 V at tt, 6.7 mV below the 0.4574 V that the amplifiers and the network set on their own and that rx205 shows. The stand-ins now meet at a node returned through a capacitor alone (the RF node and Cac for the mixer, a CB for the amplifier loads), so they carry no DC current, and the operating point converges without help.
- **Common-mode loop margin at ss_cold.** The first CMFB error pair ran at 20 uA and amp_loop gave 51.7 degrees of common-mode margin at ss_cold. Halving the pair current to 10 uA moved the dominant pole down and gave 65.9 degrees there.
- **Two stacked gate-source drops in the class-AB bias.** A diode stack for the floating pair left the sink below it with almost no headroom at ss_cold. Each floating-pair gate is now set by a 20 uA replica servo.
- **Code fields too coarse for 3 %.** Leg 6 needs about 108 uS from only three units, which forced a unit near 36 uS. The H3 = 5 code then needed a leg-0 to leg-3 ratio of 1.95 but could only get 2, and its predicted H3 landed 8.1 % low (4.59, `make codes` at 2ebf89e). csb_ac measured 4.72 at tt, above the row's 4, and rx605 gave 6.84 dB at ss_hot. The fields were widened to 4 bits for legs 3 and 5 and 3 bits for leg 6 on a 16 uS unit. At d90bc39 the H3 = 5 code lands 1.7 % high in predicted H3 (5.08) and 1.8 % off in Y_B,1, csb_ac measures 5.22 at tt (worst of 30 samples 5.17) and rx605 gives 7.88 dB at ss_hot. The H3 = 1 code moves from 1.1 % to 4.6 % off in Y_B,1, because leg 0 and leg 6 each need about 6.7 units of 16 uS. The code notes (Circulant codes, Against the earlier fields) keep the full comparison.
- **Narrow poly strips are not binary.** At the 16 uS unit the 1-unit strip is 0.35 um wide, where the kit's effective width loses more to the edges than at 0.69 um and above. At L = 62.7 um a 0.70 um strip gave 2.14 times the conductance of a 0.35 um strip, not 2. Each strip is now trimmed to its weight (0.35, 0.655, 1.31, 2.62, 5.245 um at L = 61.3 um, within 0.3 % at tt), and the code tool adds up the conductances that csb_legs measures instead of unit multiples.
- **Trimmed strips lose their weights at the corners.** The trimmed strips of the previous entry held their weights within 0.3 % at tt, but csb_legs gave 2.9 % at ss_hot and 3.2 % at ff_cold for the worst bit, because the kit's width bias moves with process and acts on each width differently. The codes are computed at tt, so the ratios they rely on shifted at the corners. Every bit is now 2^k unit strips of 0.35 um in parallel, which holds every weight within 0.1 % at all four corners, and the own row code_weights keeps it there.
- **Deep code fills the leg-3 and leg-5 field.** The deep-rejection code asks for 15.1 units on legs 3 and 5 at H3 = 7, against the 15 that the four-bit field holds, so the code tool cannot go past H3 = 6.8 without trading Y_B,1. Asked for H3 = 8 it lands 10 % off in Y_B,1 with less rejection than at H3 = 7 (model at ss_hot, 9.97 against 10.08 dB). We kept H3 = 7 (code 14842, 4.9 % off in Y_B,1). The model leaves 0.08 dB over the plan's 10 dB at ss_hot, so a fall of a few per cent in A would take the row below it. A fifth bit on legs 3 and 5 would give about 0.4 to 1.5 dB more and is a pin change that was not made (code notes, Deep code).
- **Gain pole under the deep load below the plan at ss_hot.** amp_gain put the 3 dB point of A under the deep load at 247 MHz at ss_hot on the first amplifier, against the plan's 250 MHz for the loaded amplifier's own poles, and after the noise and headroom changes it is 169 MHz (186 MHz under the H3 = 5 load). The lag at 5 MHz is 2.69 deg against the 3 deg row, and the loop margins under the deep load are given in the amplifier notes, so no row moves. Not fixed: a higher pole needs a narrower pair or sink, which gives back the noise.
- **A zero imaginary part passed the sign check.** Lacking a sign function in `let`, csb_ac took the sign of Im(Y_B,1) as `2*(x gt 0) - 1`, which reads -1, the passing value, when the leg-6 term is missing altogether. tools/eigen.tcl now reads 0 for it, which the complex_match_sign row refuses.
- **Headroom table out of date, class-AB stage out of saturation.** The headroom table of the amplifier notes no longer matched the circuit. At f133685 the floating pair had 0.16 V across it at ss_cold against the table's 0.24 V, and the top source 0.08 V more, which fits a PMOS output gate 80 mV lower, as the 150/0.42 output PMOS gives. That operating point gave the floating pair 0.02 V of Vds over Vdsat at ss_cold and the PMOS servo sink 0.00 V, and at ff, 1.62 V, 85 C the top source -0.002 V, the CMFB tail -0.13 V and the folding sink 0.07 V. The wide floating pair and replicas, a PMOS mirror unit three times wider with 75 mV of degeneration, a 600 um sink, an lvt CMFB error pair and wider nbias mirrors give every stack at least 0.105 V at both (amplifier notes, b7f61ae). At the crossing with high passives the cascode stayed at -0.007 V and the top source at 0.085 V (next entry).
- **Cascode out of saturation with high passives.** At b7f61ae the cascode kept -0.007 V over Vdsat and the top source 0.085 V at ff, 1.62 V, 85 C with high passives (ff_hot_low_vdd_high_rc), and the cascode 0.078 V at ss_hot. Its gate sat on 0.45 V of res_high_po drop under an lvt diode, so from low to high passives the folding node rose by 99 mV while the sink source rose by 59 mV. Under the output NMOS gate only 0.16 V was left above the degeneration and the two Vdsat, because the 600/2 sink had 0.16 V of Vdsat there, so no split could give both devices 0.1 V. The cascode gate is now a replica of the sink degeneration (RCB at 35 times RSINK) under a regular-Vt diode, the sinks are 1200/1, the cascodes 120/0.25, the output PMOS 126/0.42 and the output NMOS 48/0.25. Every device keeps at least 0.108 V at the four corners and the five crossings, A holds at tt and the noise falls to 2.45 nV/rtHz at ss_hot (amplifier notes, c26cc7c).
- **Input noise 2.95 nV/rtHz at ss_hot.** The per-device breakdown of amp_noise gave the input pair 56 % of the noise power, the folding sinks and their resistors 30 %, and the top sources 11 %. A pair three times wider at the same current (gm 8.6 mS against 6.5 mS) with a shorter shunt resistor, and sinks twice as wide, bring it to 2.47 nV/rtHz with A unchanged at tt.
- **Shorter input pair lost gain.** A 1600/0.35 pair gave the same noise as 1600/0.5 (2.58 nV/rtHz at ss_hot) but A fell to 24.9 at tt and 14.7 at ff, 1.62 V, 85 C, low passives, because the pair's output resistance loads the folding node. The pair stays at L = 0.5 (scratch runs of amp_noise and amp_gain on 2026-12-21).
- **Deeper top-source degeneration cost headroom.** Top sources of 160/0.5 with 0.17 V of degeneration lowered the noise from 2.439 to 2.421 nV/rtHz and left the top source -0.015 V at ff, 1.62 V, 85 C. They went the other way, with a wider unit and 75 mV of degeneration (scratch runs on 2026-12-21).
- **Wide mirror unit drifted the currents.** With the PMOS unit at W = 24 for every 20 uA the mirror ratios moved by several percent at the lower current density. At tt the tail rose from 1.17 to 1.21 mA and the output devices from 0.38 and 0.44 mA to 0.44 and 0.50 mA, 0.16 mA more supply current. MTAIL, MNREFP and the two servo mirrors are trimmed in width, which brings the output devices back to 0.38 and 0.45 mA and the supply current to 2.57 mA at tt against 2.52 mA before. The tail keeps 2 % more current, because trimming it back would cost about 1 % of noise.
- **Replica load too long.** MREPTOP at L = 0.5 lifted its own Vsd - Vdsat to 0.19 V but pulled the drain of MREPABN down, which left it 0.04 V at ss_cold. MREPTOP is a diode and saturated by construction, so it stays at L = 0.35.
- **Drawn load breaks the lag row.** With 0.3 fF per um of drain width added to the folding nodes and outputs, as the drawn mixer core showed, amp_gain gave 3.33 degrees of lag under the deep load at ss_hot against the 3 degrees of its row (2.69 on the schematic). The folding node carries it, through the cascode's 310 ohm and the pair's gate-drain overlap. More top-source current bought 0.08 degrees for 0.19 mA, and a narrower sink or pair cost headroom, noise and gain. Two cross-coupled lead capacitors from each output to the opposite NMOS output gate gave 2.52 degrees with the same added load (next entry).
- **Bare lead capacitors made the receiver oscillate.** With CLEADP and CLEADN alone, rx205 at ss_cold swung every output from 0.04 to 0.91 V near 270 MHz (`make outputs` at 391eeca), and the LO ripple doubled at the other corners. The cross-coupled capacitors close a positive loop around the two output stages, and amp_loop, which breaks the network's loops, does not see it. 20 kOhm in series with each capacitor holds the branch below its reactance above about 50 MHz, and the own rows baseband_hd2 and baseband_hd3 of rx205 now catch an oscillating baseband.
- **Lead network cost the common-mode margin.** For the common mode the lead branches act as a capacitor across the shunt resistor, and the drawn amplifier kept 49.2 degrees at ss_cold against the row's 55. The CMFB error pair now runs at 3 uA in place of 10 uA, and the margin there is 62.7 degrees (amplifier notes, Lead network and the drawn load).

## Benches and tools

- **Run times labelled as CPU time were wall time.** tools/signoff_all.tcl printed ngspice's "Total elapsed time" as `cpu`. This build of ngspice has neither getrusage nor times, so `rusage totalcputime` reads the clock since start-up (a deck that sleeps 3 s reports 3.0 s). The lines now say `wall`, and the sum over every run, fault reruns included, is printed. A log without a time fails the sum instead of counting as zero.
- **lo_phase ran out of transient at ss.** The phase measures start at 21 ns and end on the next rise of gate0 after the eighth gate falls. With the extracted gate lines and the pre-driver leaf that rise came after the 27 ns end of the run at ss_cold and at both slow crossings, and the measurement script refused the run. The transient now runs to 28 ns.
- **Start-up bench over its time budget.** With the extracted core as load, lo_startup took 166 to 173 s at tt and ss_cold with a 10 ps step. The pulses are counted from level crossings of the ring outputs, which a 20 ps step resolves. At 20 ps it takes 125 to 127 s, every case still counts one pulse, and the planted kill-device fault still counts two at tt (`signoff sim ... lo_startup` on 2026-12-20).
- **A wider time step saved no rx605 time.** To pay for the deep code's transient we ran rx605 at tt with `tran 100p` in place of `tran 50p` (scratch deck, 2026-12-21). The first transient took as long as with 50 ps and wrote 5 % fewer points, because the LO edges and the error control set the step, not the print step. The deck keeps 50 ps, and the time was found in the settling windows instead (settling notes).
- **A blocker level that signoff did not see.** signoff refused rx_blocker, saying that the deck never used blocker_dbm, which `--at` sets. Its check reads an expression after an equals sign only up to the first space, and the EMF expression had a space after a comma. The expression is now written without spaces.
- **Blocker search lost its state.** `dict append` and `dict lappend` take one key, so tools/blocker_tran.tcl wrote each run's output beside its chain instead of into it and stopped after the reference runs. It sets the nested keys with `dict set`, and a test runs a whole search on stand-in runs.
- **lo-range refused the start-up deck.** When lo_startup's clock came to start at {tclk}, `make lo-range` stopped because it looked for the 1 ns clock line word for word. It now takes any start and still refuses a deck without such a line or with two, and a test converts the project's own LO-path decks.
- **Tuning-range distortion rows read the residual.** With the register of 47eca7f, `make lo-range` at 4373a1c read HD2 of -34.4 dBc at clk_in 720 MHz and HD3 of -34.5 dBc at 880 MHz at ff_cold, against -35 dBc, with 2 to 4 mV at every multiple of 5 MHz up to 30 MHz. At reltol = 1e-4 the same runs give -62.1 dBc or less (`signoff sim outputs/easel_octet.toml rx205 --corner ff_cold --at f_lo=...`). lo-range now runs rx205 at reltol = 1e-4.
- **Saves dropped by reset.** A `save` command placed before `reset` in a control section no longer applies after it, so a wrdata of those vectors fails with "no such vector" after the whole transient. Saves that a later analysis needs go after the last `reset`.

- **Small start-up error read as a missing prefix.** With the headroom changes amp_startup and bb_startup settled within 1.35 mV of vcm at ss_cold, and signoff reported the row as not measured, because 1.35 against a 50 mV limit looks like a figure printed in volts. Both benches print mV, and their [[bench]] entries now list cm_error_mv in as_printed.

## Model

- **Model compared against a stale run.** The model read 1.27 dB high against a 31.89 dB rx205 result left in another build folder, while its own run gave 32.68 dB. The model bench now compares only against the rx205 run it makes itself.
- **Model high at every corner.** With the reference's equations the model read 0.4 to 0.7 dB above the transistors at all four corners, because the switch gates rise and fall over much of their 625 ps slot. The effective on-time D, measured from the lo_phase gate waveforms and a DC sweep of one switch, brought the error to 0.12 to 0.46 dB (model notes).
- **Icarus lacks function outputs and real structs.** The complex arithmetic of the model could not return two reals. Complex values are now 128-bit images of two reals.
- **A Verilog keyword as a name.** A variable named `small`, a charge strength in Verilog, stopped the compile. It was renamed.
- **ngspice errors passed unseen.** In a Tcl regexp `\b` is a backspace, so the model bench's check for ngspice error lines never matched. The pattern uses `\y`, and a test covers it.
- **Markdown run as a command.** An image link `![...]` inside a Tcl string in double quotes was run as a command. Such strings are now in braces.
- **S11 sweep missed 205 MHz.** A 2 MHz step from 100 MHz has no 205 MHz point. The sweep steps by 1 MHz.
- **Output swing sweep too slow.** The DC sweep of amp_swing in 2 mV steps took 50 s of CPU at each corner. 10 mV steps give the same swing in 12 s.
- **Blocker compression read 3 dB early.** The tanh limiter of the model put the 1 dB point of a 607.5 MHz blocker at -21.8 and -15.5 dBm at tt, where the whole receiver compresses at -18.9 and -12.3 dBm (`make blocker-tran` at c6c88b2). A tanh gives 0.76 of its swing where the linear gain would reach it, but bb_amp's class-AB output gives 0.91, so the tanh bends far too early. The limiter is now of Rapp's form, with its knee read from the same DC transfer, and the model lies 0.4 to 0.8 dB after the transistors at tt and ss_hot (model notes).
- **Knee unreadable at 10 mV steps.** amp_swing swept the input in 10 mV steps, which leave three points on the knee of a transfer that saturates at 30 mV. It now sweeps 2 mV steps over 60 mV, which read the knee to about 0.5 % in the same 12 s.
- **Sweep results lost.** `signoff sim` empties a bench's run folder, so a second corner's run deleted the first one's figures, and `make s11` and `make blocker` side by side deleted each other's parameters. Each corner and each target now has its own folder (`--out`).

## Control logic

- **Code table row count doubled.** The RTL table writer of tools/csb_code.tcl counted list elements instead of name and code pairs, so it reported 34 rows for 17. It now counts pairs and refuses a list of odd length, and the test rtl-rows covers it.
- **Reset bench variable bound too late.** Icarus could not bind code_h3_1 inside the reset bench's watch task because the variable was declared after the task. The declaration now comes first.
- **Flow driver test read the wrong line.** Tcl's exec appends "child process exited abnormally" after a failed command's output, so the test of a failing flow step read that line instead of the step's message. The test now reads the line before it.
- **check_setup is no gate.** In this OpenROAD, check_setup returns 1 even after an output delay has been removed, so the flow driver cannot use it to refuse a broken constraint. Its output only goes to the log.
- **Command bench times not counted.** A command bench writes command.log, not run.log, so the bench sum skipped the logic bench without a word. tools/runtime.tcl now reads both, and a command log without a time fails the sum like any other run.
- **A child's time could go missing.** The model and flow benches skipped a child whose time file was missing, so its CPU time counted as zero. The three command benches now run their children through one procedure in tools/runtime.tcl, which fails when a time is missing or garbled.

## Crossings

The short benches first ran at the five crossings of the specification's ranges at 280c303, on the schematic core and before the amplifier fix below. Where a block figure left its own row, rx205 and rx605 ran there too, as `signoff sim crossings/easel_octet.toml rx205 --corner C --out DIR` at the same commit. The table gives those first figures. The crossing notes hold the figures of the final circuit.

| Crossing | A, H3 = 1 and H3 = 5 loads | Gain | S11 | 605 MHz rejection |
|---|---|---|---|---|
| ss, 1.62 V, 85 C, low passives (ss_hot_low_rc) | 18.3, 17.0 | 29.0 dB | -15.9 dB | 8.34 dB |
| ff, 1.62 V, 85 C, low passives (ff_hot_low_vdd) | 14.8, 13.1 | 28.5 dB | -12.7 dB | 7.86 dB |
| ff, 1.62 V, 85 C, high passives (ff_hot_low_vdd_high_rc) | 14.9, 12.9 | 29.1 dB | -8.0 dB | 6.47 dB |

With the amplifier fix below and the drawn core, rx205 and rx605 ran again at those three crossings (`signoff sim crossings/easel_octet.toml rx205|rx605 --corner C` at c82fd4a, window from 200 ns):

| Crossing | A, H3 = 1 and H3 = 5 loads | Gain | S11 | 605 MHz rejection |
|---|---|---|---|---|
| ss_hot_low_rc | 19.5, 18.1 | 30.0 dB | -14.1 dB | 8.66 dB |
| ff_hot_low_vdd | 19.1, 17.3 | 30.4 dB | -15.2 dB | 8.59 dB |
| ff_hot_low_vdd_high_rc | 24.8, 21.8 | 33.0 dB | -13.0 dB | 8.11 dB |

- **Amplifier gain above its window when cold with slow passives.** The final crossing run (crossing notes) puts A at 37.6 and 35.5 at ff, 1.98 V, -40 C with high passives, above the 35 of the plan, because the headroom fix raised A by about 8 % everywhere and the high poly resistors raise it further. The legs are weaker there by the same poly factor, so the termination holds: rx205 gives 34.9 dB of gain and S11 of -16.7 dB, and rx605 8.88 dB of rejection (`signoff sim crossings/easel_octet.toml rx205|rx605 --corner ff_cold_high_rc` at 01bea98). It is listed in signoff/pending with the low-passive case below.
- **Amplifier gain below its window when hot at low supply.** A left the 20 to 35 window of the plan at the three hot, low-supply crossings above. At ff A hardly moved between low and high passives (14.8 and 14.9), so the transistors set the loss. The operating point of amp_gain at ff, 1.62 V, 85 C showed why: the output PMOS (200/0.35) needed only 0.23 V of gate drive, which left the top sources 0.16 V against a vdsat of 0.27 V, and the input pair had 0.28 V across it, so its output conductance and the starved cascodes lost a third of the signal current at the folding node. The input-pair bodies now sit at vdd, where the body effect lifts the tail and the pair gets 0.5 V, and the output PMOS is 150/0.42 with its replica scaled, so its gate sits lower. A at that crossing rose to 19.1 and 17.3 with low passives and 24.8 and 21.8 with high passives, and the four corners stay within the window (26.8 and 25.1 at tt, `signoff sim ... amp_gain` on 2026-12-20). Four other attempts are on the pending list with their figures. The low-passive case stays under 20, because A is gm times a low poly resistor there, and it is kept as the pending row amp_gain_hot_low_supply.
- **S11 missed at fast, hot, low supply with slow passives.** At ff, 1.62 V, 85 C and high passives rx205 gave S11 of -8.0 dB against the row's -10 dB, because A collapsed as above while the leg conductances fell with the high passives. With the amplifier fix and the extracted core rx205 gives -13.0 dB there (`signoff sim crossings/easel_octet.toml rx205 --corner ff_hot_low_vdd_high_rc` on 2026-12-20).

