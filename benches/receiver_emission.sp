receiver_emission: LO lines at rf_in of the whole receiver, no RF tone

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

* The tone of receiver.inc is set to zero here, after the last reset, which
* would restore it
alter @vrf[sin] = [ 0 0 205e6 ]

* Window of eight LO periods, as in lo_emission, after 40 ns of settling;
* linearize puts it on an even 5 ps grid
tran 5p 80n 40n 5p
linearize v(rf_in) v(src)
wrdata lo_emission.dat v(rf_in) v(src)
rusage totalcputime
.endc
.end
