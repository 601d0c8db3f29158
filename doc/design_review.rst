Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below came with a failing case worked
through by hand or by a short simulation, and the plan was changed before any
circuit was drawn. A second reading of the plan added R1 to R3. R4 to R8 came
from reading the first landed circuit, R9 is the review of the wider code
fields by a reviewer who had only the specification and the plan, R10 to R12
came from the crossings and the drawn core, R13 to R17 from building the
model, the control logic and its flow, R18 to R27 from the review of the
release plan by a reviewer who had the specification, the plan and the
measured figures, and from the release work, and R28 to R32 from the review
of the plan's work beyond the release (drawn amplifier and network phase, LO
emission, LO tuning range), and R33 from a later check of the ring's
start-up. The last column names the run or test
that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - 205 MHz, H3 = 1 code, ff_cold. Both codes computed with one gain A = 25
       taken under the heavy H3 = 5 load. The light H3 = 1 load raises A by
       1.5 to 2.3 times, ZB falls to 160 to 240 ohm and S11 reaches -8.5 dB.
     - serious
     - tools/csb_code.tcl computes each code with A measured under that
       code's own network. The output stage keeps A(H3 = 1) / A(H3 = 5) at
       most 1.25. Leg 0 has five bits.
     - rx205 s11 and gain at every corner, own rows amp_gain_h3_1,
       amp_gain_h3_5 and amp_load_ratio at every corner, the csb_code.tcl
       tests against Table 2.1 of the dissertation
   * - D2
     - 205 MHz, H3 = 1 code, two units of complex-match correction. With the
       pulse running lo0 to lo7 and the tone above the LO, index 2 makes the
       termination capacitive and S11 is -9.1 dB.
     - serious
     - Index 6 is the complex-match leg at 205 MHz in this circuit, and the
       code tool, the benches and the model use that sign.
     - csb_ac sign_im_yb1 with one leg-6 bit set (own row
       complex_match_sign), rx205 s11
   * - D3
     - bb_amp at ss_cold, 1.62 V, input at 0.405 V. pfet_01v8 has a threshold
       of 1.11 V there, so the tail keeps about 20 mV.
     - serious
     - Every PMOS in a signal or bias stack is pfet_01v8_lvt and no PMOS stack
       holds two gate-source drops.
     - headroom table in the amplifier note, pm and noise rows, rx205 gain at
       ss_cold
   * - D4
     - k = 3 loop at the H3 = 5 code, ff_cold, with CB = 30 pF. The crossover
       reaches 107 to 139 MHz and two amplifier poles at 250 MHz leave 44 to
       53 degrees.
     - serious
     - CB is 60 pF, the gain lag at 5 MHz is at most 3 degrees, only table
       codes are legal and both table codes are benched.
     - amp_loop pm_dm at every corner, own rows amp_lag_h3_1 and
       amp_lag_h3_5
   * - D5
     - Any code with a complex-match leg. Modes k and 8 - k differ by about
       14 degrees, and k = 4 is a common-mode eigenmode.
     - serious
     - amp_loop drives k = 1, 3, 5, 7 at the outputs and k = 0, 2, 4, 6 at
       the common-mode loops, one printed line for each mode and code.
     - amp_loop pm_dm and pm_cm at every corner
   * - D6
     - lo_startup with vdd ramping from 0 V. A dynamic node set high by .ic is
       clamped by the unpowered n-well, and one printed count can hide 0 or 2.
     - serious
     - Starting states are set at full vdd with the clock held, a separate
       case ramps vdd, and every case prints its own pulse count.
     - lo_startup at every corner, and the planted fault
       lo_reg_kill_a_on_vdd, which disables one kill device
   * - D7
     - amp_noise at ss_hot. Folding sinks of L = 0.5 um reach about
       4.4 nV/rtHz at 5 MHz from flicker noise alone.
     - serious
     - Folding sinks are long (L of 2 um or more) or degenerated.
     - amp_noise at ss_hot
   * - D8
     - ss_hot with a code that has no complex term gives S11 of -9.4 to
       -9.9 dB.
     - minor
     - Both codes carry the leg-6 term, Rsw is at most 15 ohm at ss_hot and
       the RF node capacitance is in the S11 budget.
     - rx205 s11 at every corner, mixer_ron
   * - D9
     - The noise-figure estimate had no .noise run, and the kit's resistors
       may be silent in .noise.
     - minor
     - The model bench runs .noise of the amplifier and the network and adds
       4kT/R where a leg makes no noise. Not built yet.
     - model nf_db (stretch), on the pending list
   * - D10
     - A planted fault on the model row reruns the model bench at four
       corners, so CI takes 25 to 30 minutes rather than under 20.
     - minor
     - The estimate counts the reruns, and the other circuit faults aim at
       short benches.
     - CPU times printed by the CI run
   * - R1
     - Power-up with bo and bi near vdd. The PMOS input pairs are cut off, the
       folding sinks pull the first-stage outputs down, the output PMOS hold
       bo at vdd and the network returns that level to bi. Cac blocks every
       other DC path, so the receiver can stay dead while every bench that
       starts from an operating point passes.
     - serious
     - The CMFB drives the gates of both folding sinks, so it has authority
       over the whole sink current. bb_startup releases the bias block, the
       four amplifiers, the network and the eight baseband capacitors from
       vdd at both codes, and ramps the supply from 0 in 10 us.
     - bb_startup cm_error_mv at every corner (own row bb_startup), and
       amp_startup cm_error_mv at every corner (own row amp_startup, R7)
   * - R2
     - The model agreement row has only a maximum. A model that reads 6 dB
       low prints -6 and passes at every corner.
     - serious
     - gain_error_db is the magnitude of the difference between model and
       transistor gain, tested with errors of both signs. The model is not
       built yet.
     - model bench, on the pending list
   * - R3
     - The amplifier is resized, csb_code.tcl changes both codes and the
       analog benches pass, but the logic keeps typed-in codes that were
       never simulated.
     - serious
     - csb_code.tcl will write the SystemVerilog code table from the same
       result, and the logic bench will compare each mode with
       spice/csb_codes.spice. The logic is not built yet.
     - logic bench, on the pending list
   * - R4
     - rx205 and rx605 settled for 398 ns before their window. The operating
       point left the RF node at 0.14 V against 0.457 V on bi, so Cac drew
       45 mV from the CBs at the first pulses and S11 still moved by 0.35 dB
       per 100 ns at the old window.
     - serious
     - The decks start the RF node at the level of bi0 from an operating
       point. The window starts at 150 ns in rx205, 25 ns after S11 settles
       at ff_cold, and at 100 ns in rx605, whose rejection settles from
       50 ns. At the first step (window from 200 ns) rx205 took 230 s and
       rx605 512 s at tt, against 608 s and 870 s.
     - the settling runs in the settling notes, the bench sum printed by CI
   * - R5
     - amp_loop, csb_ac, amp_gain and amp_noise returned their stand-ins to
       an ideal copy of vcm, which held bi 6.7 mV below its own level.
     - serious
     - The stand-ins meet at a node returned through a kit capacitor alone,
       and CB is cap_mim_m3_1. bi and bo sit within 1 mV of their rx205
       levels at tt.
     - the operating-point table in the amplifier notes, amp_loop and csb_ac
       at every corner
   * - R6
     - Pulse count, skew, duty, overlap, cm_error_mv, eigen-admittances and
       rsw were computed by meas and let lines with no tests, and a missing
       leg-6 term read as the passing sign.
     - serious
     - Each moved to a Tcl measurement fed by wrdata (tools/lo.tcl,
       startup.tcl, eigen.tcl, ron.tcl) with known-answer, both-order and
       broken-input tests. A zero imaginary part now reads 0 and fails.
     - tests/lo.test, startup.test, eigen.test, ron.test
   * - R7
     - amp_startup had no row, so the amplifier's own start-up was shown by
       nothing in CI.
     - minor
     - Own row amp_startup, cm_error_mv at most 50 mV.
     - amp_startup at every corner
   * - R8
     - The code tool took every bit as an exact multiple of 36 uS, and the
       H3 = 5 code landed 8 % low in predicted H3 (4.59).
     - minor
     - csb_legs measures every bit, the code tool adds up the measured
       conductances, and the fields widen to 5, 4, 2 and 4 bits on a 16 uS
       unit (code[14:0]). The H3 = 5 code predicts 5.17, csb_ac measured
       5.22 (worst of 30 samples 5.17) and the 605 MHz rejection at ss_hot
       rose from 6.84 to 7.88 dB on the schematic core.
     - csb_ac h3_ratio with 30 samples, rx605 at every corner, the code
       notes
   * - R9
     - Review of the wider fields. (1) With the extracted 2.02 pF on the RF
       node the H3 = 5 code needed eight leg-6 units from a field of seven
       and landed 9.1 % off in Y_B,1. (2) The H3 = 1 code uses about seven
       units on legs 0 and 6, so one step moves Y_B,1 by 14 %. (3) The
       H3 = 5 code loads each output with 1.2 kOhm against the 1.5 kOhm of
       the amplifier budget. (4) A 12-bit literal or a sign probe left on
       the old bit numbers would set the wrong legs. (5) The trimmed strip
       widths are not among the kit's five fixed widths.
     - (1) serious, (2) serious against the plan's 3 %, (3) to (5) minor
     - (1) Leg 6 has a fourth bit (code14). (2) Not taken: both codes land
       within 4.6 % in Y_B,1 (2.4 % and 4.6 %), and S11 holds at every
       corner on the extracted core. Half-unit bits would add two pins and
       16 legs to every whole-circuit run. (3) A DC sweep at ss_cold,
       1.62 V gives 0.478 V of differential output at 90 % of the gain into
       1.25 kOhm per side and 0.484 V into 1.5 kOhm, so the heavier load
       costs about 1 % of swing (amplifier notes). (4) The
       sign probe sets code11, the leg-6 LSB, and the logic must take its
       table from the code tool. (5) Recorded in the porting notes.
     - rx205 s11 at every corner, the code notes, the pending list
   * - R10
     - Crossing ff, 1.62 V, 85 C. The top sources of the amplifier left
       saturation (vds 0.16 V, vdsat 0.27 V) and the input pair had 0.28 V
       across it, so A fell to 14.8 and 13.1, and with high passives S11
       reached -8.0 dB.
     - serious
     - Input-pair bodies at vdd, so the body effect lifts the tail, and an
       output PMOS of 150/0.42 um, so its gate sits lower. With high
       passives A is 24.8 and 21.8 and S11 -13.0 dB on the extracted core.
       With low passives A stays at 19.1 and 17.3, under the plan's window,
       after three recorded attempts, and at ff, 1.98 V, -40 C with high
       passives it rises to 37.6, over it. Both stay on the pending list,
       and the binding rows hold at both crossings.
     - own row amp_gain_hot_low_supply, the crossing notes
   * - R11
     - The extracted RF node carries 2.02 pF at tt against the plan's
       1 pF. The Cac bottom plate over the substrate gives 0.76 pF and the
       drain-to-source coupling of the switches 0.26 pF.
     - minor
     - The codes are computed from the extracted capacitance (make codes
       reads mixer_ron on the drawn core), and leg 6 has the range for it
       (R9). S11 holds at every corner.
     - rx205 s11 at every corner on the extracted core
   * - R12
     - The flat extraction simulates every switch finger as its own device,
       and rx205 took 1.6 times as long as on the schematic.
     - minor
     - layout/extract.tcl extracts the same layout with parallel fingers
       merged, which the pex check accepts as the project's own netlist.
     - the bench sum printed by CI
   * - R13
     - CI at four corners with the model bench. Its whole-circuit run at
       every corner, the flow and the new planted faults bring the bench sum
       to about 102 min, estimated from the run times of the fresh-clone run
       at 3b79290, over the 100 min budget.
     - serious
     - The rx605 window starts at 50 ns and the rx205 window at 125 ns,
       where both have settled (settling notes). The parameter sweep for
       the blocker target stays out of the model bench.
     - the bench sum printed by CI
   * - R14
     - A command bench writes command.log and no run.log, so the bench sum
       skipped the logic, flow and model benches without a word.
     - serious
     - tools/runtime.tcl reads command.log too, every command bench prints
       its children's CPU time as its last line, and a log without a time
       fails the sum.
     - tests/runtime.test (command-kind, command-missing)
   * - R15
     - An SPI clock at clk/4. The readback misses a bit, because the
       synchronisers and the edge detector take up to three clk periods.
     - minor
     - The logic notes state clk/8 as the maximum. The logic bench writes
       and reads back at clk/8 with every sclk edge just after a rising clk
       edge. The same bench with a faster sclk passed at clk/6 and failed at
       clk/4.
     - logic bench (logic_bench row)
   * - R16
     - Power-up with the code register unknown. An x code can switch in
       any set of legs, a heavier load than any benched code.
     - serious
     - The code register resets at once to the H3 = 1 code while rst_n is
       low, before the first clock edge, and its release passes two flops.
       A write of an unknown mode is refused and there is no raw code.
     - reset test (logic_reset row), planted fault
       csb_ctrl_code_not_reset
   * - R17
     - The kit's Liberty views do not sit at the project's corners: the
       slow view is 1.60 V and 100 C against 1.62 V and 85 C, the fast view
       1.95 V against 1.98 V. The fast view is slightly optimistic for hold.
     - minor
     - A hold margin of 0.1 ns in the flow and the 0.2 ns clock
       uncertainty, which also applies to hold. Worst hold slack is
       0.0945 ns at the fast corner after both (flow notes).
     - flow_hold row
   * - R18
     - tt with ibias at 18 uA instead of 20 uA, under a gm servo that drives
       a replica to k times the bench current through a poly resistor. gm
       settles at k/R1, so the bench current cancels and a res_high_po
       becomes the bias reference.
     - serious
     - No servo. With the constant bench current gm = I/(n VT) falls as 1/T
       while R_FB hardly moves, so A spans 2.2 times over the crossings
       against the 1.75 of the 20 to 35 window. amp_gain_hot_low_supply
       carries out_of_reach with its three attempts and this analysis
       (doc/attempts), and crossing_ff_cold_high_passives in the pending
       list cites the same. Runs of amp_gain at the crossings under other
       bench-current laws showed that the poly resistance sets more of the
       span than the temperature, because the pair runs in moderate
       inversion: a current inversely proportional to the poly resistance
       keeps A within 20.5 to 33.3, a PTAT current gives 14.6 to 32.6. The
       datasheet gives A under the three laws.
     - own row amp_gain_hot_low_supply (unmet, out of reach), the crossing
       notes, the datasheet
   * - R19
     - amp_noise at ss_hot gave 2.95 nV/rtHz and the model's noise-figure
       estimate 10.38 dB, over the 10 dB stretch row. Raising the pair
       current to reach 2.5 nV/rtHz would cost about 7 mW, 28.6 mW at tt.
     - serious
     - The pair current stays. A per-device breakdown of .noise at ss_hot
       gave the pair 56 % of the noise power, the sinks and their resistors
       30 % and the top sources 11 %. The pair is three times wider at the
       same current, the shunt resistors shorter to hold A, and the sinks
       1200/1. amp_noise gives 2.45 nV/rtHz at ss_hot, nf_db is within 10 dB
       at every corner, and rx205 draws 21.65 mW at tt (amplifier notes,
       model notes).
     - amp_noise at ss_hot, model nf_db at every corner, rx205 power at tt
   * - R20
     - tt, 605 MHz rejection against the H3 = 1 code. The tone sees
       1/480 ohm + jwCB + Y_B,3 at each bi node, and Im Y_B,3 from leg 6
       adds to CB's reactance, so a resistive third-harmonic termination
       would lower the rejection.
     - serious
     - Re Y_B,3 is the lever. A third code, the deep mode (14842, H3 6.77
       predicted, 26, 15, 0 and 7 units on legs 0, 3 and 5, 2 and 6), made
       by the code tool at H3 = 7 and chosen with the model. rx605 converts
       with all three codes and reads a 205 MHz tone in eigenmode 1 beside
       the 605 MHz tone in eigenmode 3 of the deep transient. amp_loop and
       amp_gain bench the deep load. The legs-3 and -5 field is full at
       this code, so the deep rejection has 0.35 dB to spare at ss_hot
       (10.35 dB, rx605 at ss_hot on 2026-12-21 after the codes were
       regenerated). A fifth bit there would add about 0.4 dB and a pin,
       and was not taken.
     - own rows rejection_deep, s11_deep, gain_deep, amp_gain_deep,
       amp_lag_deep and amp_swing_deep at every corner, pm_dm and pm_cm on
       three codes, the logic bench on the deep mode
   * - R21
     - The plan's bench minutes add up to 101.7 min, and the deep mode adds
       a third transient to rx605 at every corner.
     - not a fault as measured
     - The rx605 window starts at 40 ns, the model bench reads its
       transistor gain from 50 ns, and lo_startup stops at 31 ns, each after
       a settling check (settling notes). The circuit fault that moves the
       model's gain is aimed at amp_gain, a short bench.
     - the bench sum printed by CI
   * - R22
     - Ring start-up with an odd pulse spacing, such as lo0 and lo3 high,
       which the kill devices two and four stages ahead would not remove.
     - minor
     - None needed: only the registers of one clock phase hold a state, the
       others are transparent, so two pulses sit an even number of stages
       apart. lo_startup adds three pulses, and a case that sets even
       register 4 beside odd register 1. Register 4 loses its state 90 ps
       into the run at tt, within the 625 ps half period, and one pulse is
       left at the end of every case.
     - lo_startup at every corner (rows startup and startup_even_cleared)
   * - R23
     - The built H3 = 5 code has Y_B,1 = 2.99 - j2.81 mS and
       Y_B,3 = 15.5 + j2.8 mS. The ratio of real parts is 5.2 and the
       magnitude of the ratio 3.84, and the specification calls H3 a ratio
       of eigenvalues.
     - minor
     - H3 stays Re(Y_B,3) / Re(Y_B,1), as in (2.33) of Reconfigurable
       Passive Mixer-First Receivers, stated in the code notes. csb_ac
       prints h3_magnitude beside h3_ratio for information.
     - csb_ac h3_ratio with 30 samples, tests/eigen.test
   * - R24
     - The crossing notes judged amp_gain_hot_low_supply with its own
       supply and temperature at every crossing and printed "missed at
       ss_cold_low_rc temp=85 vdd=1.62", which reads as a miss at a cold
       crossing.
     - minor
     - tools/crossings.tcl reads each row's own condition and reports the
       row only at the crossing that matches it (ff_hot_low_vdd).
     - tests/crossings.test (own-*), make crossings
   * - R25
     - signoff reported csb_legs as not run, as no row used it, so the code
       table's assumption of binary bit weights at every corner was shown
       by nothing. Given a row, the trimmed strips were 2.9 % off at ss_hot
       and 3.2 % at ff_cold.
     - minor
     - Every bit is 2^k parallel unit strips of 0.35 um, within 0.1 % of
       its weight at all four corners. csb_legs prints weight_error_pct and
       the own row code_weights holds it to 2 %.
     - csb_legs at every corner (own row code_weights), tests/legs.test
   * - R26
     - Crossing ff, 1.62 V, 85 C with high passives, after the noise
       changes. The cascode gate sat on 0.45 V of res_high_po drop, which
       grew by 116 mV with high passives and lifted the folding node past
       the room under the output NMOS gate. The cascode kept -7 mV and the
       top source 85 mV, and the cascode kept only 78 mV at ss_hot.
     - serious
     - The cascode bias resistor is a replica of the sink degeneration under
       a regular-Vt diode, so the folding node tracks the sink. Sinks 1200/1,
       cascodes 120/0.25 and a resized output pair give at least 108 mV in
       every non-diode device at the four corners and the five crossings.
     - the headroom table of the amplifier notes, amp_gain and amp_loop at
       every corner
   * - R27
     - tt, a 607.5 MHz blocker beside the 205 MHz tone. The model's tanh
       limiter put the 1 dB point at -21.8 dBm (H3 = 1) and -15.5 dBm
       (H3 = 5), and the whole receiver compressed about 3 dB later. A tanh
       gives 0.76 of its swing where the linear gain reaches it, bb_amp
       0.91.
     - minor
     - The model's limiter is of Rapp's form, with its swing and knee read
       from the DC transfer of bb_amp under each code's load at the corner.
       A transistor blocker bench with a 1 dB search (make blocker-tran)
       stands beside the model sweep (make blocker), and the blocker notes
       give both.
     - make blocker-tran and make blocker, outside CI; tests/blocker.test,
       tests/model.test and tests/model_plots.test in CI
   * - R28
     - ss_hot, no RF tone. lo_phase reads a 68.8 ps gap between adjacent
       gates (5.5 ps at ff_cold, 2.6 ps at ff, 1.98 V, -40 C, high
       passives). A switch gives up or draws channel charge only while its
       gate is above vcm + Vt, so the two charges of a phase change never
       meet while gate_overlap holds, and the doublet line 2Q sin(pi f tau)
       at 1.6 GHz reaches -47 dBm from -36.5 dBm only with tau at most
       20 ps.
     - serious
     - The gap gets a band of 0 to 20 ps at every corner: gate_overlap (at
       most 0 ps) stays, and a new own row holds it at least -20 ps. Equal
       gate slopes stay a lever for the overlap-capacitance part, which
       couples over the whole swing.
     - gate_gap (lo_phase.least_overlap_ps at least -20 ps) beside
       gate_overlap at every corner, and emission_below_1ghz and
       emission_above_1ghz on lo_emission at every corner. The register
       and predriver sizes hold the gap at 2.1 to 15.5 ps. The line above
       1 GHz stays at -43.1 dBm at ff_cold and is recorded out of reach
       (doc/attempts), because the charge doublet keeps the edges' own
       span above the threshold
   * - R29
     - ss_hot. A half-size dummy with both ends on the RF node is about
       68 fF off and 137 fF on, so eight complement-driven dummies (seven
       on at a time) add about 1 pF, past the 2.3 pF of the plan. A
       complement edge one inverter late (about 20 ps) cancels 14 dB at
       1.6 GHz but only 2 dB at 6.4 GHz.
     - serious
     - The RF node budget is 3.1 pF, with S11 of all three codes at ss_hot
       shown on the model before the core is redrawn. Dummies are driven
       from a split final stage, each dummy edge within 10 ps of its
       switch's edge.
     - lo_emission at every corner, where dummies were tried with an
       ideal complementary drive and did not lower the lines (half-size
       dummies raised them by 8 dB, emission attempt 3 in doc/attempts).
       They were not built, so the RF node keeps its 2.02 pF and the S11
       rows of rx205 and rx605 are unchanged
   * - R30
     - ss_hot, deep load. The lag at 5 MHz was 2.69 degrees against 3 with
       the gain pole at 169 MHz. With 0.3 fF per um of drain width on the
       folding nodes and outputs, as the drawn core showed, amp_gain gave
       3.33 degrees.
     - serious
     - A cross-coupled lead network from each output to the opposite NMOS
       output gate (CLEADP, CLEADN, 8.6 x 8.6 um MIM, each in series with
       20 kOhm of res_high_po) wins the lag back. The bare capacitors gave
       2.52 degrees with that load but made the whole receiver oscillate
       near 270 MHz at ss_cold, which the series resistors stop, and the
       CMFB error pair runs at 3 uA to keep the common-mode margin. The
       drawn amplifier is extracted into every bench that holds it.
     - amp_gain and amp_loop on the extracted amplifier at every corner
       (rows amp_lag_h3_1, amp_lag_h3_5, amp_lag_deep, pm_dm, pm_cm), and
       the own rows baseband_hd2 and baseband_hd3 of rx205, which an
       oscillating baseband breaks
   * - R31
     - The release's fresh-clone runs took 1419 and 1901 s with bench sums
       of 72 and 103 min. Whole-circuit transients are about three quarters
       of the sum, so at 1.3 times their cost they add 16 to 23 min, four
       whole-receiver emission runs about 10 min more, and the tuning-edge
       runs about 2 h, which nothing counted.
     - serious
     - The 100-minute bench sum and the 30-minute aim stay. Each
       whole-circuit bench may take at most 1.3 times its schematic time.
       lo_emission is a short bench on the LO path and the extracted core,
       and the tuning-edge runs are a make target outside CI.
     - the bench sum that .ci/run prints; the schematic and extracted
       bench times in the layout notes
   * - R32
     - Each phase has five single-strip bits (code0, code9, code11 and
       code5 on legs 3 and 5) and one centre strip, so at least four of
       them sit off centre.
     - minor
     - Each bit's centroid lies within one strip pitch of the array centre,
       with the single-strip bits nearest it or split into two half strips
       in series mirrored about it. The layout script refuses an order that
       breaks this.
     - csb_legs code_weights on the extracted phase (signoff/csb_phase.toml
       and the whole-circuit configuration), csb_ac over 30 samples with
       every phase extracted
   * - R33
     - ss_cold, clock running while registers 1 and 3 hold: two pulses
       circulate.
     - serious
     - Kill while sampling, from empty of the registers one and three
       ahead; a held pulse is never cut.
     - lo_startup cases 7 to 11 at every corner
