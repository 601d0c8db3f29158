rx_blocker: whole receiver, 205 MHz tone beside a 607.5 MHz blocker

.param f_lo = 200e6
.param f_rf = {f_lo + 5e6}
.param sel = 0
.param blocker_dbm = -40
.include receiver.inc

* BLOCKER
* The blocker is the second source in series with the tone. blocker_dbm is
* the power available from the 50 Ohm source, so the EMF amplitude is
* 2 sqrt(2 R P). Both parameters stand after receiver.inc because its
* defaults would win otherwise.
.param f_second = 607.5e6
.param emf_second = {2*sqrt(2*50*1e-3*pwr(10,blocker_dbm/10))}

* Baseband and RF nodes, to see where the receiver compresses
.save v(xdut.bi4) v(xdut.xcore.rf)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* RF node started at the level of the baseband nodes
op
let level = v(xdut.bi0)
alterparam rf_start = $&level
reset

* Two periods of the 5 MHz tone and three of the 7.5 MHz blocker from 123 ns
tran 50p 525n 121n
wrdata rx_blocker.dat v(src) v(bb_p0) v(bb_p1) v(bb_p2) v(bb_p3) v(bb_n0) v(bb_n1) v(bb_n2) v(bb_n3) v(xdut.bi0) v(xdut.bi4) v(xdut.xcore.rf)
rusage totalcputime
.endc
.end
