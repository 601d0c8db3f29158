* Whole receiver with its bench sources and loads. The deck sets f_lo, f_rf
* and sel (0 for the H3 = 1 code, 1 for the H3 = 5 code, 2 for the deep code),
* and may add a second tone of EMF emf_second at f_second.

* KLU factors the extracted baseband's matrix in a third of the time of the
* default solver. No deck that includes this file runs .noise.
.options klu

.include ../spice/lo_ring.spice
.include ../spice/csb_network.spice
.include ../spice/easel_octet.spice
.include ../spice/csb_codes.spice

.param code = {sel == 2 ? code_deep : (sel == 1 ? code_h3_5 : code_h3_1)}

xdut rf_in clk_in ibias
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ bb_p0 bb_p1 bb_p2 bb_p3 bb_n0 bb_n1 bb_n2 bb_n3 vdd 0 easel_octet

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias 20u

* RF SOURCE, 50 OHM, 10 MV EMF, SECOND TONE IN SERIES
.param emf_second = 0 f_second = {f_lo + 5e6}
vrf src src_second sin(0 10m {f_rf})
vsecond src_second 0 sin(0 {emf_second} {f_second})
rrf src rf_in 50

* CLOCK AT FOUR TIMES THE LO, 50 PS EDGES, 50 OHM
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p {0.125/f_lo - 50p} {0.25/f_lo})
rclk clk_src clk_in 50

* CODE PINS
.include code_pins.inc

* NEXT STAGE
cload_p0 bb_p0 0 0.2p
cload_p1 bb_p1 0 0.2p
cload_p2 bb_p2 0 0.2p
cload_p3 bb_p3 0 0.2p
cload_n0 bb_n0 0 0.2p
cload_n1 bb_n1 0 0.2p
cload_n2 bb_n2 0 0.2p
cload_n3 bb_n3 0 0.2p

* RF NODE START
* With every switch off, the operating point leaves the RF node far below the
* baseband nodes (0.14 V against 0.46 V at tt). Cac then draws some 45 mV from
* the baseband capacitors at the first LO pulses, and the network restores
* them with a time constant near 330 ns. The decks start the node at the level
* of the baseband nodes instead (rf_start, from an operating point).
.param rf_start = {vdd/4}
.ic v(xdut.xcore.rf) = {rf_start}

.save v(src) v(rf_in) v(vdd) i(vsupply) v(xdut.bi0)
.save v(bb_p0) v(bb_p1) v(bb_p2) v(bb_p3) v(bb_n0) v(bb_n1) v(bb_n2) v(bb_n3)
