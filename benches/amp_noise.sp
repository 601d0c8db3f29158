amp_noise: bb_amp differential input noise at 5 MHz

.include ../spice/csb_codes.spice

* SUPPLY AND BIAS
* The bench current and vcm come from ideal sources, so the amplifier is
* judged alone. The bias block's mirror and divider noise reaches both
* halves alike and leaves the differential output.
vsupply vdd 0 {vdd}
iref ib0 0 20u
vvcm vcm 0 {vdd/4}

* AMPLIFIER
xamp inp inn outp outn vcm ib0 cm cm vdd 0 bb_amp

* TEST SOURCE
vtest test 0 dc 0 ac 1
etestp inp vcm test 0 0.5
etestn inn vcm test 0 -0.5

* LOADS
* The H3 = 1 network as noiseless resistors, so that only the amplifier is
* counted. They meet at a node returned through a CB capacitor alone and carry
* no DC current, as the network on the chip carries none.
rloadp outp ret {1/gload_h3_1} noisy=0
rloadn outn ret {1/gload_h3_1} noisy=0
xret ret 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
cloadp outp 0 0.5p
cloadn outn 0 0.5p

.control
noise v(outp,outn) vtest lin 1 5meg 5meg
setplot noise1
let vn_nv = inoise_spectrum*1e9
print vn_nv
rusage totalcputime
.endc

.end
