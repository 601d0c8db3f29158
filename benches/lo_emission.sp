lo_emission: LO lines at the antenna port, no RF tone
.include ../spice/lo_ring.spice

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 575p 1.25n)
Rclk clk_src clk_in 50

* LO PATH
Xsplit clk_in clk_p clk_n vdd vss clk_split
Xring clk_p clk_n lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss lo_ring
Xpre lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 vdd vss lo_predriver

* MIXER AND SOURCE
Xcore rf_in lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 vdd vss mixer_core
Rsource rf_in 0 50

* BASEBAND STAND-IN
* Each bi node returns to vcm through 1/Re(Y_B,1) of the H3 = 1 code, the
* conductance that the amplifiers and the network present to the fundamental
* mode. csb_ac's circuit run with that code in mode 1 at 5 MHz gave
* Y_B,1 = 2.709 - j2.911 mS at tt, so 369 ohm. Two 1.41 x 2 um res_high_po
* strips in parallel make 369.3 ohm at tt (738.5 ohm each in a DC run) and
* follow the network's poly over the corners. CB holds bi at 1.6 GHz, so the
* lines hardly depend on this value.
Vcm vcm 0 {vdd/4}
XRb0 bi0 vcm vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2
XRb1 bi1 vcm vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2
XRb2 bi2 vcm vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2
XRb3 bi3 vcm vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2
XRb4 bi4 vcm vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2
XRb5 bi5 vcm vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2
XRb6 bi6 vcm vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2
XRb7 bi7 vcm vss sky130_fd_pr__res_high_po W=1.41 L=2 mult=2 m=2

* RF NODE START
* With every switch off the operating point leaves the RF node far below the
* bi nodes, and Cac would then pull charge from CB for tens of ns. The node
* starts at the baseband level instead, as in the whole-receiver decks.
.ic v(xcore.rf)={vdd/4}
.ic v(bi0)={vdd/4} v(bi1)={vdd/4} v(bi2)={vdd/4} v(bi3)={vdd/4}
.ic v(bi4)={vdd/4} v(bi5)={vdd/4} v(bi6)={vdd/4} v(bi7)={vdd/4}

.save rf_in

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* The ring settles by 20 ns, and the window from 20 to 60 ns holds exactly
* eight LO periods. linearize puts rf_in on an even 5 ps grid with both ends
* of the window included.
tran 5p 60n 20n 5p
linearize v(rf_in)
wrdata lo_emission.dat v(rf_in)
rusage totalcputime
.endc

.end
