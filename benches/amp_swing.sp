amp_swing: bb_amp DC transfer under the network load of each code

.include ../spice/csb_codes.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias ib0 ib1 ib2 ib3 vcm vdd 0 bias
vspare3 ib3 vdd 0

* AMPLIFIERS, ONE PER CODE
xamp1 inp inn outp1 outn1 vcm ib0 cm1 cm1 vdd 0 bb_amp
xamp5 inp inn outp5 outn5 vcm ib1 cm5 cm5 vdd 0 bb_amp
xampd inp inn outpd outnd vcm ib2 cmd cmd vdd 0 bb_amp

* DRIVE
* The differential input is swept about vcm, the common mode held at vcm.
vdiff diff 0 dc 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* LOADS
* At DC the return capacitor is open, so each code's two legs sit in series
* across the outputs.
rload1p outp1 ret1 {1/gload_h3_1}
rload1n outn1 ret1 {1/gload_h3_1}
cret1 ret1 0 60p
rload5p outp5 ret5 {1/gload_h3_5}
rload5n outn5 ret5 {1/gload_h3_5}
cret5 ret5 0 60p
rloaddp outpd retd {1/gload_deep}
rloaddn outnd retd {1/gload_deep}
cretd retd 0 60p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
* The outputs saturate within 50 mV at every corner, and 2 mV steps read
* the knee of the transfer to about 0.5 %.
dc vdiff -0.06 0.06 2m
let out_h3_1 = v(outp1)-v(outn1)
let out_h3_5 = v(outp5)-v(outn5)
let out_deep = v(outpd)-v(outnd)
wrdata amp_swing.dat out_h3_1 out_h3_5 out_deep
rusage totalcputime
.endc

.end
