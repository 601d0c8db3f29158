# Mixer core layout

layout/mixer_core.tcl draws mixer_core in Magic. Every device comes from Magic's own sky130 generators (nfet_01v8, pfet_01v8 and cap_mim_m3_1 arrays), and the script adds only the wiring, the labels and the placement. `make layout` writes build/layout/mixer_core.gds, and `make layout-png` redraws doc/mixer_core_layout.png from it with layout/mixer_core_png.py.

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

### Simulation time

Magic's flat extraction carries every switch finger and every MIM unit as its own device (288 transistors and 319 capacitors in place of 24 and 9). lo_phase took 41.9 s of ngspice time at tt on it against 11.8 s on the schematic, and rx205 979 s against 608 s. layout/extract.tcl therefore extracts the same GDS with parallel devices merged (24 transistors, every capacitor and every wiring capacitance kept), and both configurations simulate that netlist through their `extracted` key. A 100 ns stretch of rx205 at tt then takes about 10 % longer than on the schematic. The pex check of `signoff run` accepts it as the project's own netlist.
