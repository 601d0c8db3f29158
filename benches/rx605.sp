rx605: whole receiver, 605 MHz tone, H3 = 1 code, H3 = 5 code, then the deep code with a 205 MHz tone beside it

.param f_lo = 200e6
.param f_rf = {3*f_lo + 5e6}
.param sel = 0
.include receiver.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* RF node started at the level of the baseband nodes
op
let level = v(xdut.bi0)
alterparam rf_start = $&level
reset

tran 50p 242n 38n
let p_supply = -v(vdd)*i(vsupply)
wrdata rx605_h3_1.dat v(src) v(rf_in) v(bb_p0) v(bb_p1) v(bb_p2) v(bb_p3) v(bb_n0) v(bb_n1) v(bb_n2) v(bb_n3) p_supply
destroy all
alterparam sel = 1
reset
tran 50p 242n 38n
let p_supply = -v(vdd)*i(vsupply)
wrdata rx605_h3_5.dat v(src) v(rf_in) v(bb_p0) v(bb_p1) v(bb_p2) v(bb_p3) v(bb_n0) v(bb_n1) v(bb_n2) v(bb_n3) p_supply

* Deep code, the 205 MHz tone in mode 1 and the 605 MHz tone in mode 3
destroy all
alterparam sel = 2
alterparam emf_second = 10m
reset
tran 50p 242n 38n
wrdata rx605_deep.dat v(src) v(rf_in) v(bb_p0) v(bb_p1) v(bb_p2) v(bb_p3) v(bb_n0) v(bb_n1) v(bb_n2) v(bb_n3)
rusage totalcputime
.endc
.end
