bb_startup: power-up of the baseband, amplifiers and network released from vdd

.include ../spice/csb_network.spice
.include ../spice/csb_codes.spice

* KLU factors the extracted amplifiers and phases faster than the default
* solver. This deck runs no .noise.
.options klu

* icv is the starting level of every baseband node, ramp the supply rise time
.param sel = 0 icv = 1.8 ramp = 1n
.param code = {sel*code_h3_5 + (1-sel)*code_h3_1}

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
iref vdd ibias 20u
xbias ibias ib0 ib1 ib2 ib3 vcm vdd 0 bias

* AMPLIFIERS
xamp0 bi0 bi4 bo4 bo0 vcm ib0 cm0 cm0 vdd 0 bb_amp
xamp1 bi1 bi5 bo5 bo1 vcm ib1 cm1 cm1 vdd 0 bb_amp
xamp2 bi2 bi6 bo6 bo2 vcm ib2 cm2 cm2 vdd 0 bb_amp
xamp3 bi3 bi7 bo7 bo3 vcm ib3 cm3 cm3 vdd 0 bb_amp

* NETWORK
xnet bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ vdd 0 csb_network
.include code_pins.inc

* MIXER SIDE
* The RF node is AC-coupled, so the baseband capacitors have no other DC path.
xcb0 bi0 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb1 bi1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb2 bi2 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb3 bi3 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb4 bi4 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb5 bi5 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb6 bi6 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb7 bi7 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
cload0 bo0 0 0.25p
cload1 bo1 0 0.25p
cload2 bo2 0 0.25p
cload3 bo3 0 0.25p
cload4 bo4 0 0.25p
cload5 bo5 0 0.25p
cload6 bo6 0 0.25p
cload7 bo7 0 0.25p

.ic v(bo0)={icv} v(bo1)={icv} v(bo2)={icv} v(bo3)={icv}
.ic v(bo4)={icv} v(bo5)={icv} v(bo6)={icv} v(bo7)={icv}
.ic v(bi0)={icv} v(bi1)={icv} v(bi2)={icv} v(bi3)={icv}
.ic v(bi4)={icv} v(bi5)={icv} v(bi6)={icv} v(bi7)={icv}

.save v(vdd) v(bo0) v(bo1) v(bo2) v(bo3) v(bo4) v(bo5) v(bo6) v(bo7)
.save v(bi0) v(bi1) v(bi2) v(bi3) v(bi4) v(bi5) v(bi6) v(bi7)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* Cases: H3 = 1 and H3 = 5 codes released from vdd at full supply, then
* both codes with the supply ramped from 0 in 10 us
foreach case 1 2 3 4
  if $case = 1
    alterparam sel = 0
  end
  if $case = 2
    alterparam sel = 1
  end
  if $case = 3
    alterparam sel = 0
    alterparam icv = 0
    alterparam ramp = 10u
  end
  if $case = 4
    alterparam sel = 1
  end
  reset
  tran 20n 20u
  wrdata bb_startup_case{$case}.dat v(vdd) v(bo0) v(bo1) v(bo2) v(bo3) v(bo4) v(bo5) v(bo6) v(bo7) v(bi0) v(bi1) v(bi2) v(bi3) v(bi4) v(bi5) v(bi6) v(bi7)
  destroy all
end
rusage totalcputime
.endc
.end
