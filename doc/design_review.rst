Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. Each finding below came with a failing case worked
through by hand or by a short simulation, and the plan was changed before any
circuit was drawn. A second reading of the plan added R1 to R3. The last
column names the run or test that covers each case.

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
     - bb_startup cm_error_mv at every corner (own row bb_startup), and the
       single-amplifier bench amp_startup, which no row runs in CI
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
