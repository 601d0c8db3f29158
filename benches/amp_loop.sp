amp_loop: eigenmode loop gains of the four amplifiers with the circulant network

.include ../spice/csb_network.spice
.include ../spice/csb_codes.spice

* KLU takes half the time of the default solver on the operating point,
* which every ac analysis solves again. This deck runs no .noise.
.options klu

* sel is the code (0 for H3 = 1, 1 for H3 = 5, 2 for the deep code)
.param sel = 1
.param code = {sel == 2 ? code_deep : (sel == 1 ? code_h3_5 : code_h3_1)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
iref vdd ibias 20u
xbias ibias ib0 ib1 ib2 ib3 vcm vdd 0 bias

* AMPLIFIERS, OUTPUTS ON THE RETURN SIDE OF THE PROBES
xamp0 bi0 bi4 r4 r0 vcm ib0 cmo0 cmi0 vdd 0 bb_amp
xamp1 bi1 bi5 r5 r1 vcm ib1 cmo1 cmi1 vdd 0 bb_amp
xamp2 bi2 bi6 r6 r2 vcm ib2 cmo2 cmi2 vdd 0 bb_amp
xamp3 bi3 bi7 r7 r3 vcm ib3 cmo3 cmi3 vdd 0 bb_amp

* DIFFERENTIAL PROBES
* Every probe starts at zero. The control section sets the magnitude and the
* phase of each one with alter, which leaves the circuit loaded, so that only
* a change of code costs a reset.
vp0 bo0 r0 dc 0 ac 0
vp1 bo1 r1 dc 0 ac 0
vp2 bo2 r2 dc 0 ac 0
vp3 bo3 r3 dc 0 ac 0
vp4 bo4 r4 dc 0 ac 0
vp5 bo5 r5 dc 0 ac 0
vp6 bo6 r6 dc 0 ac 0
vp7 bo7 r7 dc 0 ac 0
ip0 0 bo0 dc 0 ac 0
ip1 0 bo1 dc 0 ac 0
ip2 0 bo2 dc 0 ac 0
ip3 0 bo3 dc 0 ac 0
ip4 0 bo4 dc 0 ac 0
ip5 0 bo5 dc 0 ac 0
ip6 0 bo6 dc 0 ac 0
ip7 0 bo7 dc 0 ac 0

* COMMON-MODE PROBES
vq0 cmi0 cmo0 dc 0 ac 0
vq1 cmi1 cmo1 dc 0 ac 0
vq2 cmi2 cmo2 dc 0 ac 0
vq3 cmi3 cmo3 dc 0 ac 0
iq0 0 cmi0 dc 0 ac 0
iq1 0 cmi1 dc 0 ac 0
iq2 0 cmi2 dc 0 ac 0
iq3 0 cmi3 dc 0 ac 0

* NETWORK
xnet bo0 bo1 bo2 bo3 bo4 bo5 bo6 bo7 bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ vdd 0 csb_network
.include code_pins.inc

* MIXER STAND-IN, N(Rs + Rsw) AND CB ON EACH BASEBAND NODE
* The eight 480 ohm meet at the RF node, which returns through Cac alone, so
* the stand-in carries no DC current, as on the chip. The differential modes
* see 480 ohm, the common mode 480 ohm plus N times the reactance of Cac.
rmix0 bi0 rf 480
rmix1 bi1 rf 480
rmix2 bi2 rf 480
rmix3 bi3 rf 480
rmix4 bi4 rf 480
rmix5 bi5 rf 480
rmix6 bi6 rf 480
rmix7 bi7 rf 480
xcac rf 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
xcb0 bi0 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb1 bi1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb2 bi2 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb3 bi3 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb4 bi4 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb5 bi5 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb6 bi6 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
xcb7 bi7 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33

* NEXT STAGE AND WIRING
cload0 bo0 0 0.25p
cload1 bo1 0 0.25p
cload2 bo2 0 0.25p
cload3 bo3 0 0.25p
cload4 bo4 0 0.25p
cload5 bo5 0 0.25p
cload6 bo6 0 0.25p
cload7 bo7 0 0.25p

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
foreach sel 0 1 2
  alterparam sel = $sel
  reset
  if $sel = 0
    set code = h3_1
  end
  if $sel = 1
    set code = h3_5
  end
  if $sel = 2
    set code = deep
  end

  * Differential loops, output p driven at phase k*p*45, series injection
  * then shunt injection
  foreach k 1 3 5 7
    foreach p 0 1 2 3 4 5 6 7
      let phase = $k*$p*45
      alter vp$p acphase = $&phase
      alter ip$p acphase = $&phase
      alter vp$p acmag = 1
      alter ip$p acmag = 0
    end
    ac dec 40 10k 20g
    let ret = v(r0)
    let fwd = v(bo0)
    wrdata loop_dm_k{$k}_{$code}_v.dat ret fwd
    foreach p 0 1 2 3 4 5 6 7
      alter vp$p acmag = 0
      alter ip$p acmag = 1
    end
    ac dec 40 10k 20g
    let probe = i(vp0)
    wrdata loop_dm_k{$k}_{$code}_i.dat probe
  end
  foreach p 0 1 2 3 4 5 6 7
    alter ip$p acmag = 0
  end

  * Common-mode loops, amplifier j driven at phase k*j*45
  foreach k 0 2 4 6
    foreach j 0 1 2 3
      let phase = $k*$j*45
      alter vq$j acphase = $&phase
      alter iq$j acphase = $&phase
      alter vq$j acmag = 1
      alter iq$j acmag = 0
    end
    ac dec 40 10k 20g
    let ret = v(cmo0)
    let fwd = v(cmi0)
    wrdata loop_cm_k{$k}_{$code}_v.dat ret fwd
    foreach j 0 1 2 3
      alter vq$j acmag = 0
      alter iq$j acmag = 1
    end
    ac dec 40 10k 20g
    let probe = i(vq0)
    wrdata loop_cm_k{$k}_{$code}_i.dat probe
  end
end
rusage totalcputime
.endc
.end
