* easel-octet receiver front end

.subckt easel_octet rf_in clk_in ibias
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ bb_p0 bb_p1 bb_p2 bb_p3 bb_n0 bb_n1 bb_n2 bb_n3 vdd vss

* LO PATH
xsplit clk_in clk_p clk_n vdd vss clk_split
xring clk_p clk_n lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss lo_ring

* MIXER
xpre lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 vdd vss lo_predriver
xcore rf_in lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
+ bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 vdd vss mixer_core

* BIAS
xbias ibias ib0 ib1 ib2 ib3 vcm vdd vss bias

* AMPLIFIERS
* Amplifier j inverts bi_j onto bo_j = bb_n_j and bi_(j+4) onto bo_(j+4) = bb_p_j.
xamp0 bi0 bi4 bb_p0 bb_n0 vcm ib0 cm0 cm0 vdd vss bb_amp
xamp1 bi1 bi5 bb_p1 bb_n1 vcm ib1 cm1 cm1 vdd vss bb_amp
xamp2 bi2 bi6 bb_p2 bb_n2 vcm ib2 cm2 cm2 vdd vss bb_amp
xamp3 bi3 bi7 bb_p3 bb_n3 vcm ib3 cm3 cm3 vdd vss bb_amp

* CIRCULANT NETWORK
xnet bb_n0 bb_n1 bb_n2 bb_n3 bb_p0 bb_p1 bb_p2 bb_p3
+ bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ vdd vss csb_network

.ends
