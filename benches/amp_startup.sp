amp_startup: bb_amp common mode after power-up with its outputs and inputs high

* CASE 1, INPUTS AND OUTPUTS START AT VDD
vsupply1 vdd1 0 {vdd}
iref1 vdd1 ibias1 20u
xbias1 ibias1 ib10 ib11 ib12 ib13 vcm1 vdd1 0 bias
vspare11 ib11 vdd1 0
vspare12 ib12 vdd1 0
vspare13 ib13 vdd1 0
xamp1 inp1 inn1 outp1 outn1 vcm1 ib10 cm1 cm1 vdd1 0 bb_amp
* Leg-0 feedback and the mixer's baseband capacitors are the only DC paths at the inputs.
rleg1p outn1 inp1 3k
rleg1n outp1 inn1 3k
xcb1p inp1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb1n inn1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
cload1p outp1 0 0.5p
cload1n outn1 0 0.5p
.ic v(inp1)={vdd} v(inn1)={vdd} v(outp1)={vdd} v(outn1)={vdd}

* CASE 2, SUPPLY RAMPS FROM 0 IN 10 US
vsupply2 vdd2 0 pwl(0 0 10u {vdd})
iref2 vdd2 ibias2 pwl(0 0 10u 20u)
xbias2 ibias2 ib20 ib21 ib22 ib23 vcm2 vdd2 0 bias
vspare21 ib21 vdd2 0
vspare22 ib22 vdd2 0
vspare23 ib23 vdd2 0
xamp2 inp2 inn2 outp2 outn2 vcm2 ib20 cm2 cm2 vdd2 0 bb_amp
rleg2p outn2 inp2 3k
rleg2n outp2 inn2 3k
xcb2p inp2 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb2n inn2 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
cload2p outp2 0 0.5p
cload2n outn2 0 0.5p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(outp1) v(outn1) v(vcm1) v(outp2) v(outn2) v(vcm2)
tran 10n 20u
wrdata amp_startup.dat v(outp1) v(outn1) v(vcm1) v(outp2) v(outn2) v(vcm2)
rusage totalcputime
.endc

.end
