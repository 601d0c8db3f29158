mixer_ron: switch resistance and RF node capacitance of mixer_core

* SUPPLY AND LO LEVELS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 0.45
Voff lob_off 0 {vdd}
Von lob_on 0 0

* SWITCH RESISTANCE
* Phases 0 and 1 are on, with their lob inputs low. The test current enters
* bi0, crosses both switches through the RF node and leaves at bi1, held at
* vcm. Switch 1 then has its gate at vdd and its source at 0.45 V.
Xron rf_ron lob0_ron lob1_ron lob_off lob_off lob_off lob_off lob_off lob_off
+ ron_bi0 ron_bi1 ron_bi2 ron_bi3 ron_bi4 ron_bi5 ron_bi6 ron_bi7 vdd vss mixer_core
Rlo0_ron lob_on lob0_ron 50
Rlo1_ron lob_on lob1_ron 50
Rsource_ron rf_ron 0 50
Itest 0 ron_bi0 100u
Vbi1 ron_bi1 0 0.45
Rb2_ron ron_bi2 cm 480
Rb3_ron ron_bi3 cm 480
Rb4_ron ron_bi4 cm 480
Rb5_ron ron_bi5 cm 480
Rb6_ron ron_bi6 cm 480
Rb7_ron ron_bi7 cm 480

* RF NODE CAPACITANCE
* Every switch is off. The AC current through Cac charges only the RF node.
Xcrf rf_crf lob_off lob_off lob_off lob_off lob_off lob_off lob_off lob_off
+ crf_bi0 crf_bi1 crf_bi2 crf_bi3 crf_bi4 crf_bi5 crf_bi6 crf_bi7 vdd vss mixer_core
Vtone tone 0 DC 0 AC 1
Rsource_crf tone rf_crf 50
Rb0_crf crf_bi0 cm 480
Rb1_crf crf_bi1 cm 480
Rb2_crf crf_bi2 cm 480
Rb3_crf crf_bi3 cm 480
Rb4_crf crf_bi4 cm 480
Rb5_crf crf_bi5 cm 480
Rb6_crf crf_bi6 cm 480
Rb7_crf crf_bi7 cm 480

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* The operating point is written as a one-point sweep of the test current.
dc Itest 100u 100u 100u
wrdata mixer_ron_dc.dat v(xron.rf) v(ron_bi1)

ac lin 1 200meg 200meg
wrdata mixer_ron_ac.dat i(vtone) v(xcrf.rf)
rusage totalcputime
.endc

.end
