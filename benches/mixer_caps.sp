mixer_caps: CB and Cac of mixer_core, every switch off

* SUPPLY AND LO LEVELS
Vdd vdd 0 {vdd}
Vss vss 0 0
Voff lob_off 0 {vdd}

* Each node is driven by an AC current and held at vdd/4 for DC through a
* resistor far above its reactance. CB is read at bi0 at 5 MHz. Cac is the
* current through rf_in over the drop from rf_in to the RF node at 200 MHz.
Xcore rf_in lob_off lob_off lob_off lob_off lob_off lob_off lob_off lob_off
+ bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 vdd vss mixer_core
Vcm cm 0 {vdd/4}
Icb cm bi0 dc 0 ac 1
Rcb0 bi0 cm 1meg
Rcb1 bi1 cm 1meg
Rcb2 bi2 cm 1meg
Rcb3 bi3 cm 1meg
Rcb4 bi4 cm 1meg
Rcb5 bi5 cm 1meg
Rcb6 bi6 cm 1meg
Rcb7 bi7 cm 1meg
Vtone tone 0 dc 0 ac 0
Rsource tone rf_in 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac lin 1 5meg 5meg
wrdata mixer_caps_cb.dat v(bi0)
alter icb acmag = 0
alter vtone acmag = 1
ac lin 1 200meg 200meg
wrdata mixer_caps_cac.dat i(vtone) v(rf_in) v(xcore.rf)
rusage totalcputime
.endc

.end
