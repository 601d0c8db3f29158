amp_gain: bb_amp gain at 5 MHz under the network load of each code

.include ../spice/csb_codes.spice

* SUPPLY AND BIAS
* Each amplifier has its own supply source, so i(vdd1) is one amplifier's current.
vsupply vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd5 vdd5 0 {vdd}
vddd vddd 0 {vdd}
.param ibias_ua = 20
iref vdd ibias {ibias_ua*1e-6}
xbias ibias ib0 ib1 ib2 ib3 vcm vdd 0 bias
vspare3 ib3 vdd 0

* AMPLIFIERS, ONE PER CODE
xamp1 inp1 inn1 outp1 outn1 vcm ib0 cm1 cm1 vdd1 0 bb_amp
xamp5 inp5 inn5 outp5 outn5 vcm ib1 cm5 cm5 vdd5 0 bb_amp
xampd inpd innd outpd outnd vcm ib2 cmd cmd vddd 0 bb_amp

* DRIVE
* The inductors close the DC loop from each output to the opposite input, so
* the inputs sit at the output common mode, and open it at the test frequency.
vdrive drive 0 dc 0 ac 0.5
edrive drive_n 0 drive 0 -1
lfb1p outn1 inp1 1
lfb1n outp1 inn1 1
cin1p drive inp1 1
cin1n drive_n inn1 1
lfb5p outn5 inp5 1
lfb5n outp5 inn5 1
cin5p drive inp5 1
cin5n drive_n inn5 1
lfbdp outnd inpd 1
lfbdn outpd innd 1
cindp drive inpd 1
cindn drive_n innd 1

* LOADS
* 0.2 pF bench load plus 0.3 pF of estimated network wiring, and each code's
* leg conductance. The legs of a pair meet at a node returned through a CB
* capacitor alone, so the load carries no DC current, as the network on the
* chip carries none.
rload1p outp1 ret1 {1/gload_h3_1}
rload1n outn1 ret1 {1/gload_h3_1}
xret1 ret1 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
cload1p outp1 0 0.5p
cload1n outn1 0 0.5p
rload5p outp5 ret5 {1/gload_h3_5}
rload5n outn5 ret5 {1/gload_h3_5}
xret5 ret5 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
cload5p outp5 0 0.5p
cload5n outn5 0 0.5p
rloaddp outpd retd {1/gload_deep}
rloaddn outnd retd {1/gload_deep}
xretd retd 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33
cloaddp outpd 0 0.5p
cloaddn outnd 0 0.5p

.control
op
let idd_ma = -i(vdd1)*1000
print idd_ma

ac dec 50 100k 3g
let gain1 = (v(outp1)-v(outn1))/(v(inp1)-v(inn1))
let gain5 = (v(outp5)-v(outn5))/(v(inp5)-v(inn5))
let gaind = (v(outpd)-v(outnd))/(v(inpd)-v(innd))
let mag1 = mag(gain1)
let mag5 = mag(gain5)
let magd = mag(gaind)
let lag1 = -180/pi*cph(gain1)
let lag5 = -180/pi*cph(gain5)
let lagd = -180/pi*cph(gaind)
meas ac a_h3_1 find mag1 at=5meg
meas ac a_h3_5 find mag5 at=5meg
meas ac a_deep find magd at=5meg
meas ac lag_h3_1_deg find lag1 at=5meg
meas ac lag_h3_5_deg find lag5 at=5meg
meas ac lag_deep_deg find lagd at=5meg
let load_ratio = a_h3_1/a_h3_5
print load_ratio
let edge5 = a_h3_5/sqrt(2)
meas ac pole_hz when mag5=edge5 fall=1
let pole_mhz = pole_hz/1e6
print pole_mhz
let edged = a_deep/sqrt(2)
meas ac pole_deep_hz when magd=edged fall=1
let pole_deep_mhz = pole_deep_hz/1e6
print pole_deep_mhz
rusage totalcputime
.endc

.end
