csb_ac: eigen-admittances of the circulant network with its amplifiers at 5 MHz

.include ../spice/csb_network.spice
.include ../spice/csb_codes.spice

* KLU takes half the time of the default solver on the operating point.
* This deck runs no .noise.
.options klu

* sel = 1 runs the H3 = 5 code, sel = 0 the sign check, which keeps the
* leg-0 bits of the H3 = 1 code and sets code11 alone. Leg 6 adds -jA g6 to
* Y_B,1 in this circuit, so sign_im_yb1 must read -1.
.param sel = 1
.param code_sign = {code_h3_1 - 32*floor(code_h3_1/32) + 2048}
.param code = {sel*code_h3_5 + (1-sel)*code_sign}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias ib0 ib1 ib2 ib3 vcm vdd 0 bias

* AMPLIFIERS
* bo_j is outn of amplifier j for j < 4 and outp of amplifier j-4 otherwise
xamp0 bx0 bx4 bo4 bo0 vcm ib0 cm0 cm0 vdd 0 bb_amp
xamp1 bx1 bx5 bo5 bo1 vcm ib1 cm1 cm1 vdd 0 bb_amp
xamp2 bx2 bx6 bo6 bo2 vcm ib2 cm2 cm2 vdd 0 bb_amp
xamp3 bx3 bx7 bo7 bo3 vcm ib3 cm3 cm3 vdd 0 bb_amp

* NETWORK
xnet bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bx0 bx1 bx2 bx3 bx4 bx5 bx6 bx7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ vdd 0 csb_network
.include code_pins.inc

* MIXER STAND-IN AND EIGENMODE DRIVE
* Each baseband node sees N(Rs + Rsw) and CB. The drive sits in series with
* the 480 ohm at phase k*p*45 for eigenmode k, set by the control section,
* and vsense_p returns the current that enters the network and the amplifier
* input at bi_p.
* The eight branches meet at the RF node, which returns through Cac alone, so
* the stand-in carries no DC current, as on the chip.
vdrive0 src0 rf dc 0 ac 1 0
vdrive1 src1 rf dc 0 ac 1 0
vdrive2 src2 rf dc 0 ac 1 0
vdrive3 src3 rf dc 0 ac 1 0
vdrive4 src4 rf dc 0 ac 1 0
vdrive5 src5 rf dc 0 ac 1 0
vdrive6 src6 rf dc 0 ac 1 0
vdrive7 src7 rf dc 0 ac 1 0
rmix0 src0 bi0 480
rmix1 src1 bi1 480
rmix2 src2 bi2 480
rmix3 src3 bi3 480
rmix4 src4 bi4 480
rmix5 src5 bi5 480
rmix6 src6 bi6 480
rmix7 src7 bi7 480
xcac rf 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
xcb0 bi0 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb1 bi1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb2 bi2 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb3 bi3 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb4 bi4 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb5 bi5 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb6 bi6 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb7 bi7 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
vsense0 bi0 bx0 0
vsense1 bi1 bx1 0
vsense2 bi2 bx2 0
vsense3 bi3 bx3 0
vsense4 bi4 bx4 0
vsense5 bi5 bx5 0
vsense6 bi6 bx6 0
vsense7 bi7 bx7 0

* NEXT STAGE
cload0 bo0 0 0.2p
cload1 bo1 0 0.2p
cload2 bo2 0 0.2p
cload3 bo3 0 0.2p
cload4 bo4 0 0.2p
cload5 bo5 0 0.2p
cload6 bo6 0 0.2p
cload7 bo7 0 0.2p

.save v(bx0) v(bx1) v(bx2) v(bx3) v(bx4) v(bx5) v(bx6) v(bx7)
+ vsense0#branch vsense1#branch vsense2#branch vsense3#branch
+ vsense4#branch vsense5#branch vsense6#branch vsense7#branch

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* H3 = 5 code in modes 1 and 3, then the sign check in mode 1. tools/eigen.tcl
* takes the DFT projection of the sensed currents over that of the node
* voltages, so a mismatch sample that leaks into other modes is not counted.
* The mode is set with alter and the circuit is reloaded only for the change
* of code.
foreach run 1 2 3
  if $run = 1
    set k = 1
    set name = h3_5_k1
  end
  if $run = 2
    set k = 3
    set name = h3_5_k3
  end
  if $run = 3
    set k = 1
    set name = sign_k1
    alterparam sel = 0
    reset
  end
  foreach p 0 1 2 3 4 5 6 7
    let phase = $k*$p*45
    alter vdrive$p acphase = $&phase
  end
  ac lin 1 5meg 5meg
  wrdata csb_ac_{$name}.dat i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) v(bx0) v(bx1) v(bx2) v(bx3) v(bx4) v(bx5) v(bx6) v(bx7)
end
rusage totalcputime
.endc

.end
