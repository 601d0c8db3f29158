.subckt csb_network bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss

* PHASES
* Leg n of phase j runs from bo_j to bi_(j-n), pins out in0 in2 in3 in5 in6
xphase0 bo0 bi0 bi6 bi5 bi3 bi2
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss csb_phase
xphase1 bo1 bi1 bi7 bi6 bi4 bi3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss csb_phase
xphase2 bo2 bi2 bi0 bi7 bi5 bi4
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss csb_phase
xphase3 bo3 bi3 bi1 bi0 bi6 bi5
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss csb_phase
xphase4 bo4 bi4 bi2 bi1 bi7 bi6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss csb_phase
xphase5 bo5 bi5 bi3 bi2 bi0 bi7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss csb_phase
xphase6 bo6 bi6 bi4 bi3 bi1 bi0
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss csb_phase
xphase7 bo7 bi7 bi5 bi4 bi2 bi1
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 vdd vss csb_phase

* WIRE-LOAD ESTIMATES
* bi and bo each cross the array to five phases, the code lines run past all eight
cwire_bi0 bi0 vss 100f
cwire_bi1 bi1 vss 100f
cwire_bi2 bi2 vss 100f
cwire_bi3 bi3 vss 100f
cwire_bi4 bi4 vss 100f
cwire_bi5 bi5 vss 100f
cwire_bi6 bi6 vss 100f
cwire_bi7 bi7 vss 100f
cwire_bo0 bo0 vss 100f
cwire_bo1 bo1 vss 100f
cwire_bo2 bo2 vss 100f
cwire_bo3 bo3 vss 100f
cwire_bo4 bo4 vss 100f
cwire_bo5 bo5 vss 100f
cwire_bo6 bo6 vss 100f
cwire_bo7 bo7 vss 100f
cwire_code0 code0 vss 200f
cwire_code1 code1 vss 200f
cwire_code2 code2 vss 200f
cwire_code3 code3 vss 200f
cwire_code4 code4 vss 200f
cwire_code5 code5 vss 200f
cwire_code6 code6 vss 200f
cwire_code7 code7 vss 200f
cwire_code8 code8 vss 200f
cwire_code9 code9 vss 200f
cwire_code10 code10 vss 200f
cwire_code11 code11 vss 200f
cwire_code12 code12 vss 200f
cwire_code13 code13 vss 200f
cwire_code14 code14 vss 200f

.ends csb_network
