# Mixer core layout

layout/mixer_core.tcl draws mixer_core in Magic, with the drawing helpers of layout/draw.tcl that the three layout scripts share. Every device comes from Magic's own sky130 generators (nfet_01v8, pfet_01v8 and cap_mim_m3_1 arrays), and the script adds only the wiring, the labels and the placement. `make layout` writes build/layout/mixer_core.gds, and `make layout-png` redraws doc/mixer_core_layout.png from it with layout/layout_png.py.

![mixer_core layout](mixer_core_layout.png)

## Floorplan

Cac sits at the centre as one 11 x 5 array of 30 x 30 um units. Its bottom plates are joined into one m3 sheet, and that sheet is the RF node. The top plates (rf_in) are joined on m5, which leaves the cell on the left side.

The eight phases are slices of one cell, mixer_slice, in a 2 x 4 arrangement around Cac. Phases 0 to 3 sit above Cac and phases 4 to 7 below, from left to right. The right two columns are placed as drawn, the left two are mirrored about the vertical axis, and the lower row mirrors the upper one about the horizontal axis. Every slice therefore has exactly the same geometry, and so has every wire inside it.

Each slice holds, from the Cac edge outwards:

- the vdd rail (m1), crossed by the RF branch on m3;
- the switch, with its drain fingers on the Cac side and its source fingers on the far side, and the final driver (pull-up, then pull-down) just beside it;
- the vss rail (m1);
- CB, a 3 x 11 array directly behind the switch.

| Net | Route in one slice |
|---|---|
| rf | m3 stub, 15 um wide and about 7 um long, from the Cac sheet straight onto the switch drain strap |
| bij | switch source strap, via stack to m5, m5 bar across the bottom edge of CB, onto the three top-plate columns |
| gatej | both driver drains on m2, into an m1 spine that joins both gate rows of the switch (under 10 um) |
| lobj | m2 from the outer edge of the cell under CB (about 355 um) to the driver's input spine |
| vss | CB bottom plates (m3 sheet) tied down to the vss rail, switch and pull-down guard rings on the rail |
| vdd | pull-up source and n-well ring on the vdd rail |

The RF node is a star. Each branch is the same stub from the Cac sheet to its own switch, so every branch has the same length, and no RF wire runs along the rows. Each lob entry and each gate line has the same length because the slices are copies.

The rails of each row meet on m2 straps beside Cac, on both sides, so vdd and vss are one net each. Substrate taps are the p+ guard rings of the switches and pull-downs, and the pull-ups have n+ rings in their n-well.

## Ports and probes

Every port is labelled on metal in the top cell. The internal nets rf and gate0 to gate7 are labelled there too, because a bench can probe only nets labelled in the top cell of an extracted netlist (v(xmixer.gate0), v(xron.rf)).

| Port | Layer | Place |
|---|---|---|
| rf_in | m5 | left edge, on the centre line |
| lob0 to lob3 | m2 | top edge, one per slice |
| lob4 to lob7 | m2 | bottom edge, one per slice |
| bi0 to bi7 | m5 | strap between each switch and its CB |
| vdd, vss | m2 | supply straps left of Cac |

## Results

The cell measures 400.0 x 892.2 um (356,900 um2, figure mixer_core.area_um2 of `signoff run signoff/mixer_core.toml` on the layout of commit 8071646). CB takes most of it: the eight CB arrays are 98 x 348 um each.

That run is clean in the kit's KLayout deck and in Magic's full rules, and LVS matches. switch_resistance holds at the four corners:

| Corner | rsw_ohm | crf_pf |
|---|---|---|
| tt | 7.78 | 2.02 |
| ss_hot | 13.85 | 2.09 |
| ss_cold | 11.00 | 2.09 |
| ff_cold | 4.46 | 1.95 |

The planted fault tests/faults/mixer_switch_finger_short.patch draws every switch with 29 fingers (145 um), and the same run reports it caught by LVS.

### RF node capacitance

With the extracted core, mixer_ron measures 2.02 pF on the RF node at tt, against 0.77 pF for the schematic without wiring (`signoff sim signoff/easel_octet.toml mixer_ron --corner tt`, with and without `--schematic`). The wiring capacitance of rf in the extracted netlist is:

| To | fF |
|---|---|
| vss | 760 |
| bi0 to bi7 | 258 (32 each) |
| gate0 to gate7 | 34 |
| vdd | 30 |
| rf_in | 4,936 (across Cac) |

Nearly all of the 760 fF to vss is the Cac bottom plate over the substrate, about 57,000 um2 of m3. The schematic puts that plate on rf. Turning Cac over would move it to rf_in instead, which is still at the receiver input and still counts in the crf_pf figure. The 32 fF to each bi is the coupling between the drain and source fingers of the switch, which no schematic parameter carries. The branch stubs themselves add only tens of fF. The capacitance to rf_in lies in parallel with Cac (mostly m4 over m3 under the MIM, counted by the extraction on top of the device) and does not load the node.

### LO timing on the extracted core

lo_phase at tt with the extracted core gives a gate gap of 25.2 ps (overlap_ps = -25.23) and a clock skew of 1.85 ps, against a 29.8 ps gap on the schematic (`signoff sim signoff/easel_octet.toml lo_phase --corner tt`, with and without `--schematic`). The gate lines add about 4.5 ps to the edges, and adjacent gates still never overlap.

That gap was 68.8 ps at ss_hot and 5.5 ps at ff_cold, and the charge the RF node received in it put LO lines of up to -36.8 dBm on rf_in. The register and predriver sizes were then skewed so that the gap lies within 0 to 20 ps at every corner (gate_gap beside gate_overlap, LO emission attempts in doc/attempts). On the same extracted core lo_phase now gives 1.9 to 4.9 ps at tt, 9.1 to 15.0 ps at ss_hot, 8.1 to 14.4 ps at ss_cold and 2.3 to 6.8 ps at ff_cold over the eight phase changes (the sign-off run `signoff run -j 4 signoff/easel_octet.toml` at 47eca7f, with the register whose kill acts while it samples). The core was not redrawn for this, so the RF node keeps its 2.02 pF.

### Simulation time

Magic's flat extraction carries every switch finger and every MIM unit as its own device (288 transistors and 319 capacitors in place of 24 and 9). lo_phase took 41.9 s of ngspice time at tt on it against 11.8 s on the schematic, and rx205 979 s against 608 s. layout/extract.tcl therefore extracts the same GDS with parallel devices merged (24 transistors, every capacitor and every wiring capacitance kept), and both configurations simulate that netlist through their `extracted` key. A 100 ns stretch of rx205 at tt then takes about 10 % longer than on the schematic. The pex check of `signoff run` accepts it as the project's own netlist.

# Amplifier layout

layout/bb_amp.tcl draws bb_amp in Magic from the kit's generators (pfet_01v8_lvt, nfet_01v8, nfet_01v8_lvt, res_high_po strips, cap_mim_m3_1) and adds its own wires and labels. `make layout-bb_amp` writes build/layout/bb_amp.gds and the merged, sorted extraction build/layout/bb_amp.spice. There is no router. Every source, drain and gate terminal rises on an m3 stub to an m2 track of its net in the channel above its row, and a net used in several channels joins on an m3 riser in one of the two side margins or in the 7 um gap at the axis.

## Floorplan

The cell has one vertical symmetry axis at x = 0. Each device of the positive half sits left of the axis and its twin at the mirrored place on the right, both wired in mirrored local frames. Eight rows run across the cell, from the bottom:

- folding sinks MSINKP and MSINKN as a cross-coupled quad over two NMOS rows (each half 60 fingers of 10/1), with RSINKP and RSINKN beside the first row and the nbias mirrors beside the second;
- RFBP and RFBN next to the axis, then the cascodes, the class-AB NMOS, the output NMOS, the lead network (CLEADP and CLEADN, each beside its two 0.69/20 strips of RLEADP or RLEADN), the CMFB error pair and the small NMOS of the servos;
- the input pair as a cross-coupled quad over two PMOS rows, MINP left and MINN right in the first row and the reverse in the second, each quarter 120 fingers of 10/0.5;
- MTAIL in two mirrored halves of 70 fingers directly above the pair, RTAIL and the PMOS bias mirrors;
- top sources, class-AB PMOS, output PMOS, RTOPP and RTOPN, the CMFB followers and the PMOS of the servos;
- RSENSEP and RSENSEN interleaved over 16 strips of 0.69/20 in two mirrored groups, the bias resistors and the two 20 x 20 um servo capacitors.

Every row of pairs ends in a pair of shorted two-finger dummies on the row's rail (gate, source, drain and guard ring), which LVS drops. Each MOS keeps the generator's guard ring. NMOS rings and the rings of resistors in NMOS rows sit on the vss rail, PMOS n-well rings on the vdd rail. MABPP, MABPN, MSHS, MSHV, MFOLAB and MREPABP have their own n-wells, tied to their source through the first source stub where it crosses the top of the ring.

Every resistor except RSENSE, RPULL and the lead resistors is one strip. Each strip carries its own head resistance in the kit's model, so a resistor split into strips in series passes LVS but simulates high. A first cut with two-strip resistors raised A by 10 % at ss_hot. RSENSE (0.69/160) is eight 20 um strips in series, and RPULL and each lead resistor (0.69/40) two, where the extra heads add about 5 % and 3 %. RTAIL is 9.04/0.6, the drawable size of the schematic's earlier 7.64/0.31 (design failures, RTAIL could not be drawn).

Drain stubs sit at least three strips from any source stub. In the large devices, stubs rise every 16 strips (every 8 from 12 to 31 fingers), and the drain strap sits on the upper part of the strips, away from the source strap.

## Sensitive nets

| Net | Route | Extracted C (fF) |
|---|---|---|
| fold_p, fold_n | drain straps of the pair quarters (rows 4 and 5) and of the sink halves (rows 1 and 2), cascode source, joined on one axis riser each | 261, 269 (96 of it to the sink source, 87 to cm_in) |
| gate_np, gate_nn | cascode drain, class-AB NMOS source and output NMOS gate in row 3, RFB and the lead capacitor in the same row, class-AB PMOS drain in row 7 through a left or right margin riser | 136, 138 |
| gate_pp, gate_pn | top source and class-AB PMOS in row 7, class-AB NMOS drain in row 3 | 187, 185 |
| outp, outn | output devices in rows 3 and 7, RFB, the lead resistors and RSENSE, on margin risers | 102, 101 |

The capacitances are the wiring capacitors of build/layout/bb_amp.spice at d56e689, where couplings under 0.5 fF are left out. The device junctions come on top of them through each transistor's drain and source areas. The lag under the deep load on the drawn amplifier without the lead network was 3.38 degrees at ss_hot (amplifier notes, Lead network and the drawn load).

## Ports

Every port is labelled on m3 on its riser in the top cell, and every other net is labelled on one of its m2 tracks, so benches can probe it.

| Port | Layer | Place (um) |
|---|---|---|
| inn, inp | m3 | x = -1.8 and 1.8 at y = 114.1, on the axis risers |
| outp, outn | m3 | x = -113.2 and 113.2 at y = 147.6 |
| vdd | m3 | both outer edges (x = -124 and 124) |
| vss | m3 | next to vdd on both edges |
| vcm, ibias, cm_out, cm_in | m3 | right margin |

## Results

![bb_amp layout](bb_amp_layout.png)

| Figure | Value |
|---|---|
| Outline | 249.0 x 246.3 um |
| Area | 61,319 um2 (bb_amp.area_um2) |
| Extracted netlist | 46 transistors (parallel fingers merged, shorted dummies included), 37 resistor strips, 4 MIM capacitors, 299 wiring capacitors of 0.5 fF and more, 3.14 pF in all, against the 5.72 pF of Magic's full extraction (bb_amp.wiring_fF of the fresh-clone CI run at 54e71aa) |
| DRC | clean in the kit's KLayout deck and Magic's full rules |
| LVS | match |
| pex | passed |
| amp_noise at ss_hot | 2.46 nV/rtHz (limit 4) |
| Planted fault | tests/faults/bb_amp_feedback_strip_short.patch (RFBN drawn 12 um long) caught by LVS |

The figures come from `signoff run signoff/bb_amp.toml` on the layout of d56e689, which ends in SIGNOFF PASS. The drc, lvs and pex checks take 32, 20 and 18 s. The noise row runs benches/amp_noise.sp with ideal bias sources, so the block is judged alone. The bias block's mirror and divider noise reaches both halves alike, and the whole-circuit configuration, where the same deck runs, gave 2.447 nV/rtHz with the bias block against 2.457 with the ideal sources.

The whole-circuit figures of the extracted amplifier at every corner are in the README and the datasheet, from the sign-off run named there.

# Network phase layout

layout/csb_phase.tcl draws csb_phase, one output phase of the circulant network, from Magic's res_high_po_0p35 and nfet_01v8 generators. `make layout-csb_phase` writes build/layout/csb_phase.gds and extracts it, and doc/csb_phase_layout.png is drawn from that GDS with layout/layout_png.py.

![csb_phase layout](csb_phase_layout.png)

## Strip array

The 79 unit strips (0.35 x 61.3 um) sit in one row of 83 columns at a pitch of 0.83 um, with two dummy columns at each end. Every unit is drawn as two half strips of 30.65 um in series, one above and one below a routing gap at mid-height, so every unit has the same four heads. A split single-strip bit then weighs exactly one unit, which a split bit among whole strips would not (see the design failures note, Network phase layout).

The order is computed by layout/csb_order.tcl and checked by tests/csb_order.test:

- leg0_b0, the unit of the code table, fills the centre column;
- the other four single-strip bits are mirrored beside it, leg3_b5 in both upper halves and leg5_b5 in both lower halves of the columns at one pitch, leg2_b9 and leg6_b11 likewise at two pitches;
- every other bit has half its units left of the centre, spread evenly by their ideal places, and the mirror image on the right, so no bit of eight or more strips has two neighbouring columns.

The halves of a split bit are joined by an m1 track in the gap. Its far end reaches the rest of its leg on m3: an upper-row bit goes down from its right-hand top head to its bit bus, and out comes down to the left-hand bottom head of a lower-row bit. The centre column joins its halves on m2, so that the tracks can pass under it. The script prints every bit's centroid and stops if one lies more than one pitch from the centre. All 19 lie at 0.000 pitch.

The dummy columns are joined at mid-height like the units. Their top heads go to vss through a bar and an m1 strap at each side of the array, and their bottom heads run straight down to the vss rail.

## Switches and lines

The 19 switches stand in one row under the array, in schematic order, each 2.5 um wide per unit strip at L = 0.15 um with the schematic's fingers (5 um per finger from two strips up). Each keeps the generator's guard ring, tied on m1 to the vss rail above the row. The drain strips rise on m3 to their bit bus, one m2 bus per bit between the array and the rail, where the bottom heads of that bit's strips land on m1 droppers. The source strips go down on m2 to the in lines, and the gate pads join an m1 spine that runs down to the code line.

The fifteen code lines are m2 lines, 0.5 um wide at 0.8 um pitch, straight across the whole cell width. All eight phases are this one cell, so each code line has the same wiring in every phase: 14 to 24 fF in the extracted netlist, besides the gates. out carries 28.5 fF of wiring (23.6 fF of it to vss), where the schematic carried a 38 fF estimate.

| Port | Layer | Place |
|---|---|---|
| out | m1 | bus over the top heads |
| in0, in2, in3, in5, in6 | m3 | lines under the switches, labelled at the left edge |
| code0 to code14 | m2 | lines under the in lines, labelled at the left edge |
| vss | m1 | rail between the bit buses and the switches |
| vdd | m1 | rail along the bottom edge, tied to no device, as in the schematic |

## Results

The cell measures 70.46 x 116.55 um (8,212 um2, figure csb_phase.area_um2). `signoff run signoff/csb_phase.toml` on the layout of d56e689 ends in SIGNOFF PASS:

| Check | Result | Time |
|---|---|---|
| drc | no violation in the kit's KLayout deck or Magic's full rules | 10 s |
| lvs | 38 devices and 23 ports match | 3 s |
| pex | 552 fF of wiring | 3 s |
| faults | tests/faults/csb_phase_switch_finger_short.patch, code4's switch with 7 fingers (35 um), caught by LVS | 7 s |

code_weights holds at every corner on the extracted phase (no mismatch samples, run at 734f391 on the same array):

| Corner | weight_error_pct |
|---|---|
| tt | 0.036 |
| ss_hot | 0.084 |
| ss_cold | 0.037 |
| ff_cold | 0.027 |

layout/extract.tcl writes the phase with the switch fingers merged and couplings under 0.5 fF left out (13 % of its wiring capacitance). The 2^k strings of half strips of one bit run between the same two nets and carry the same midpoint voltage, so they are written as one string with M = 2^k (layout/strings.tcl, tests/strings.test). The netlist then holds 19 transistors, 40 strings of resistor halves and 232 wiring capacitors. The kit scales each resistor's mismatch by its M, so a merged string draws the mismatch of its 2^k strips in parallel. csb_ac at tt gives the same figures before and after the merge (h3_ratio 5.3492).

## On the whole circuit

We ran csb_legs and csb_ac at tt through the whole-circuit configuration, first with csb_phase as schematic (no wire-load capacitor) and then with its `[[cell]]` entry for the extracted phase (`signoff sim signoff/easel_octet.toml BENCH --corner tt` on two cores, the schematic runs at a84fd10 and the extracted ones at 734f391, before the string merge and the merged switch fingers, which leave these nominal figures unchanged).

| Figure | Schematic | Extracted |
|---|---|---|
| unit conductance g_b0_us | 16.000 | 15.771 |
| weight_error_pct | 0.040 | 0.036 |
| yb1_re_ms | 2.8883 | 2.8570 |
| yb1_im_ms | -2.7864 | -2.7384 |
| yb3_re_ms | 15.528 | 15.314 |
| yb3_im_ms | 2.4084 | 2.4402 |
| h3_ratio | 5.3761 | 5.3602 |
| h3_ratio over 30 samples | 5.3327 to 5.4104 | 5.3231 to 5.3871 |
| h3_magnitude | 3.9154 | 3.9185 |
| sign_yb1_im_ms | -0.41792 | -0.3878 |
| sign_im_yb1 | -1 | -1 |
| csb_legs wall time | 3.1 s | 7.9 s |
| csb_ac wall time (31 runs) | 122 s | 319 s |
| csb_ac CPU time | 220 s | 597 s |

The unit is 1.4 % lighter than on the schematic because of the two extra heads of every split unit, and the codes were computed on the schematic's unit. Y_B,1 of the H3 = 5 code moves by 1.1 % in its real part and 1.7 % in its imaginary part, and Im(Y_B,1) of the sign-check code by 7 %, which the unit alone does not explain. We have not yet split that change between the unit and the wiring capacitance on the in and out pins. h3_ratio moves by 0.3 % and holds its row in every sample.

One nominal csb_ac run took 17.0 s of ngspice time on that first extraction against 4.2 s on the schematic. The simulation time of the extracted cells is given below, under Extracted cells in the whole circuit.

# Extracted cells in the whole circuit

The whole-circuit configuration lists mixer_core, bb_amp and csb_phase with their layout keys, so every bench that holds them simulates the netlists that layout/extract.tcl writes. The wire-load estimate of the phase schematic is gone. The inter-phase estimates of csb_network stay until the network is placed, and so do those of the LO path.

The first extraction of the amplifier and the phase made rx205 at tt take 1.8 times its time on the schematics: 543 s of ngspice time against 306 s, both with KLU, run side by side at c6005c8 with the phase's switch fingers merged but every half strip on its own. Three changes bring it within the 1.3 times of the plan, each checked in 25 ns stretches of rx205 at tt run side by side:

- The whole-receiver decks (benches/receiver.inc) factor their matrix with KLU, which took a third of the factor time of the default solver on the extracted cells. No deck that includes it runs .noise, which KLU breaks.
- Couplings under 0.5 fF are left out of the amplifier and the phase. They were 60 to 70 % of the wiring capacitors and 1.4 % and 13 % of the wiring capacitance, and the amplifier with them took 27 % longer than its schematic, without them 4 %.
- The 2^k strings of half strips of each bit are written as one string with M (layout/strings.tcl), which took the phase from 1.9 times the schematic's time to 1.06.

After them, rx205 at tt takes 524 s on the extracted cells with KLU against 446 s on their schematics with the default solver, as the benches ran before the cells were drawn (ratio 1.18, both run side by side at c5a8075, on a loaded machine). The extracted run gives 32.74 dB of gain and S11 of -24.5 dB against 32.64 dB and -25.6 dB on the schematics.

The two full runs of the circuit of d56e689 give every bench's time, summed over its corners and samples. The extracted one is the sign-off run `signoff run -j 5 signoff/easel_octet.toml` at aabb369. The schematic one is `signoff run -j 3 --only spec` of the same configuration without the layout keys of bb_amp and csb_phase and without KLU, on a scratch copy of c5a8075. Both ran on a loaded machine, the extracted one under more load: lo_phase and lo_startup, whose circuits the drawing does not touch, took 1.39 and 1.34 times as long there.

| Bench | Schematic (s) | Extracted (s) | Ratio | Ratio over the lo_startup ratio |
|---|---|---|---|---|
| rx205 | 1427 | 1993 | 1.40 | 1.04 |
| rx605 | 2789 | 3713 | 1.33 | 0.99 |
| model | 1044 | 1477 | 1.41 | 1.05 |
| bb_startup | 113 | 274 | 2.42 | 1.81 |
| amp_loop | 480 | 846 | 1.76 | 1.31 |
| csb_ac, 31 runs | 290 | 503 | 1.73 | 1.29 |
| lo_startup | 247 | 330 | 1.34 | 1 |

bb_startup holds the amplifiers and the network alone, without the LO path and the core that set the time of the whole-receiver benches, so the drawn cells weigh more there. Run side by side at tt it took 37.1 s on the extracted cells, with KLU added to a scratch copy of its deck, against 20.9 s on the schematics (d56e689). It is not a whole-circuit bench, and the 1.3 times of the plan is not applied to it.

## Bench time

The fresh-clone CI run at 54e71aa summed 7400 s of bench time against the 100 min of the plan. We measured every bench at tt on the circuit of b07c030 (`signoff sim signoff/easel_octet.toml BENCH --corner tt`, 2026-12-21, with other simulations on the machine, so each time bounds the CPU time from above).

| Bench at tt, b07c030 | Time (s) |
|---|---|
| rx605 | 817 |
| rx205 | 364 |
| model (CPU time of its children, 251 s of it in rx205) | 310 |
| amp_loop | 135 |
| lo_startup | 44 |
| bb_startup | 40 |
| csb_ac, one run | 7 to 12 |
| lo_phase | 11 |
| amp_gain, amp_startup, csb_legs, mixer_ron, amp_noise | 12 together |

The three transients of rx605, the transient of rx205 and the one in the model bench are about four fifths of the sum. ngspice's `rusage all` on the first 20 ns of rx205 at tt puts 74 % of the transient's time in the device load, with 880 time points, 143 of them rejected (a mean accepted step of 27 ps), and 4.4 Newton iterations per point. The 50 ps step limit of the decks is not what sets the step: with 100 ps the same stretch took 860 points. These benches already start their windows where their figures have settled (settling notes), and each window is one period of the 5 MHz IF, so we found no change to them that holds every figure.

The AC benches lose their time elsewhere. Every ac analysis solves the operating point again, and on the four amplifiers plain Newton iteration never converges from ngspice's first guess, so each operating point takes 500 to 610 iterations of dynamic gmin stepping. From the exact solution the single amplifier of amp_noise converges in 6, but ngspice cannot carry one operating point into the next analysis. A reset, which the decks called before every analysis to apply changed parameters, parses the whole netlist again, 1.1 s each time. amp_loop ran 48 of both, csb_ac three.

### Changes

- amp_loop and csb_ac set the magnitude and the phase of their probe and drive sources with `alter`, which needs no reset, so the netlist is parsed again only for a change of code (3 times in amp_loop, once in csb_ac). amp_loop's loop data of every mode and code are the same as before to within 3e-9 of their values.
- amp_loop, csb_ac and bb_startup factor with KLU, which took half the time of the default solver on amp_loop's operating point. None of them runs .noise.
- The network fault (csb_index3_as_index2) is aimed at a new own row, h3_ratio_corners, which holds h3_ratio to the same limit of 4 at the four corners without mismatch. csb_ac runs at those corners anyway for complex_match_sign, so the row adds no run, and the fault's rerun takes four runs in place of the 30 samples of h3_ratio. On a patched copy of the tree at e2f5f17 the row reads 2.016, 2.015, 2.032 and 2.022 (tt, ss_hot, ss_cold, ff_cold), so it catches the fault at every corner, and unpatched it reads 5.350, 5.416, 5.482 and 5.348 (`signoff sim --samples 0 signoff/easel_octet.toml csb_ac --corner tt,ss_hot,ss_cold,ff_cold`).

Each pair below ran side by side, the old deck from a copy of b07c030 and the new one at the commit named, with one run per core (`signoff sim -j 1 signoff/easel_octet.toml BENCH --corner C`, 2026-12-21). The csb_ac pair is the nominal tt deck run four times in turn, and the bb_startup pair at ff_cold ran one after the other.

| Bench | Commit | Corner | Before (s) | After (s) | Ratio |
|---|---|---|---|---|---|
| amp_loop | 3b2f6c8 | tt | 162.6 | 95.6 | 0.59 |
| amp_loop | 3b2f6c8 | ff_cold | 217.7 | 157.6 | 0.72 |
| csb_ac, mean of four | e57b7bc | tt | 6.74 | 4.97 | 0.74 |
| bb_startup | 3adf7af | tt | 50.7 | 45.7 | 0.90 |
| bb_startup, in turn | 3adf7af | ff_cold | 66.1 | 50.4 | 0.76 |

No figure moved. amp_loop prints the same 72 figures at tt and at ff_cold before and after (pm_dm_deg 68.551 and 66.204, pm_cm_deg 62.365 and 61.314). csb_ac prints the same figures in all 31 runs at tt (h3_ratio 5.29843 at worst, sample 24) and at the four corners (sign_im_yb1 -1 at each). bb_startup gives cm_error_mv 18.237 at tt and 22.847 at ff_cold before and after.

### Tried and not taken

rx205 could start its window at 50 ns, as the model bench does for its gain. We ran rx205 at ss_hot once with the outputs saved from 0 (scratch copy of the deck at e57b7bc) and read every window start from that run. Gain and S11 move by less than 0.07 dB and power by less than 0.001 mW, but the outputs are still settling. The offset falls from 1.56 mV at 50 ns to 0.77 mV at 125 ns, and the drift reads as distortion.

| Window start (ns) | gain_db | s11_db | sequence_error_deg | hd2_dbc | hd3_dbc |
|---|---|---|---|---|---|
| 50 | 32.761 | -13.302 | 0.322 | -41.86 | -43.29 |
| 75 | 32.792 | -13.247 | 0.205 | -55.62 | -54.19 |
| 100 | 32.807 | -13.236 | 0.165 | -63.75 | -60.12 |
| 125 | 32.808 | -13.234 | 0.149 | -70.67 | -62.72 |

At ff_cold the numerical residual already puts HD2 and HD3 near -43 dBc against the -35 dBc limit, so a tenth of that margin is 0.8 dB, while at ss_hot a start at 100 ns moves HD2 by 6.9 dB. rx205 keeps its start at 125 ns.

- KLU in the DC transfer that the model bench runs (amp_swing, 29 s of the model bench at tt) and in lo_phase. Both took within 10 % of their time with the default solver. amp_swing spends its time in dynamic gmin stepping at every one of its 61 sweep points, and `noopiter` saved 13 % of it, which we did not take.
- Nodesets on the four output gates of the amplifier, the nodes that plain Newton iteration needs. In amp_noise the exact values bring the operating point down to 51 iterations, but values 0.1 V off still take 450, so no fixed nodeset serves every corner.

### Estimate

Each bench's time in the fresh-clone run at 54e71aa, scaled by the ratio of its new time to its old time at tt and ff_cold above:

| Bench | 54e71aa (s) | Ratio | Estimate (s) |
|---|---|---|---|
| rx605 | 2722 | 1 | 2722 |
| model | 1210 | 1 | 1210 |
| rx205 | 1141 | 1 | 1141 |
| amp_loop | 692 | 0.66 | 454 |
| csb_ac and the fault's rerun, 64 runs, now 38 | 615 | 38/64 x 0.74 | 270 |
| every other bench (bb_startup about 200 s of it, by its share at aabb369, at 0.82) | 1020 | | 984 |
| Sum | 7400 | | 6781 (113 min) |

With lo_emission, which adds about 8 min, the sum would be about 121 min against the 100 min of the plan. The whole-receiver transients alone come to about 80 min of it. This is an estimate from runs on a shared machine. A fresh-clone CI run at d4c584c, on the machine of a later session, printed 2838 s (47 min), with rx205 at 450 s over the four corners against 1540 s at 81a9e85, so the sum depends mostly on the machine.
