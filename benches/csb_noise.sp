csb_noise: noise current of the legs of one csb_phase under each code

.include ../spice/csb_codes.spice
.param sel = 0
.param code = {sel*code_h3_5 + (1-sel)*code_h3_1}

* SUPPLY
vsupply vdd 0 {vdd}

* PHASE
* Every input terminal returns through vsum, so the current-controlled source
* turns the whole noise current of the phase into a voltage, 1 V per A.
xphase out sum sum sum sum sum
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ vdd 0 csb_phase
.include code_pins.inc
vout out 0 dc {vdd/4} ac 1
vsum sum 0 {vdd/4}
hsense sense 0 vsum 1

.control
noise v(sense) vout lin 1 5meg 5meg
setplot noise1
let in_h3_1_pa = onoise_spectrum*1e12
print in_h3_1_pa
alterparam sel = 1
reset
noise v(sense) vout lin 1 5meg 5meg
setplot noise2
let in_h3_5_pa = onoise_spectrum*1e12
print in_h3_5_pa
rusage totalcputime
.endc

.end
