csb_legs: conductance of each code bit of csb_phase, resistor and switch together

.param bit = 0
.param code = {pow(2, bit)}

* SUPPLY
vsupply vdd 0 {vdd}

* PHASE
xphase out in0 in2 in3 in5 in6
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14
+ vdd 0 csb_phase
.include code_pins.inc

* TERMINALS
* Both ends rest at vdd/4, as the bo and bi nodes do in the network. The AC
* drive on out returns through the bi-side sources, so i(vout) carries the
* whole current of the bit under test.
vout out 0 dc {vdd/4} ac 1
vin0 in0 0 {vdd/4}
vin2 in2 0 {vdd/4}
vin3 in3 0 {vdd/4}
vin5 in5 0 {vdd/4}
vin6 in6 0 {vdd/4}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  alterparam bit = $b
  reset
  ac lin 1 1k 1k
  wrdata csb_legs_b{$b}.dat i(vout)
end
rusage totalcputime
.endc

.end
