rx205: whole receiver, 205 MHz tone, H3 = 1 code

.param f_lo = 200e6
.param f_rf = {f_lo + 5e6}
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

tran 50p 327n 123n
let p_supply = -v(vdd)*i(vsupply)
wrdata rx205.dat v(src) v(rf_in) v(bb_p0) v(bb_p1) v(bb_p2) v(bb_p3) v(bb_n0) v(bb_n1) v(bb_n2) v(bb_n3) p_supply
rusage totalcputime
.endc
.end
