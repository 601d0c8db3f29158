lo_phase: clock splitter skew and duty, LO pulse width, gate overlap
.include ../spice/lo_ring.spice

* SUPPLY AND CLOCK
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 575p 1.25n)
Rclk clk_src clk_in 50

* LO PATH
Xsplit clk_in clk_p clk_n vdd vss clk_split
Xring clk_p clk_n lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss lo_ring

* MIXER AS LOAD
Xpre lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 vdd vss lo_predriver
Xmixer rf_in lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7 bi0 bi1 bi2 bi3 bi4 bi5 bi6 bi7 vdd vss mixer_core
Rsource rf_in 0 50
Vcm cm 0 0.45
Rb0 bi0 cm 480
Rb1 bi1 cm 480
Rb2 bi2 cm 480
Rb3 bi3 cm 480
Rb4 bi4 cm 480
Rb5 bi5 cm 480
Rb6 bi6 cm 480
Rb7 bi7 cm 480
.ic v(bi0)=0.45 v(bi1)=0.45 v(bi2)=0.45 v(bi3)=0.45
.ic v(bi4)=0.45 v(bi5)=0.45 v(bi6)=0.45 v(bi7)=0.45

.save vdd clk_p clk_n lo0 lo1
.save xmixer.gate0 xmixer.gate1 xmixer.gate2 xmixer.gate3
.save xmixer.gate4 xmixer.gate5 xmixer.gate6 xmixer.gate7

.control
tran 10p 27n
let half = v(vdd)[0] / 2

* Gate level at which a switch with its source at vcm = 0.45 V starts to
* conduct. A DC sweep of the 150/0.15 switch at 100 uA (0.1 uA per square)
* put it between 1.11 V (ff, 85 C) and 1.26 V (ss, -40 C). The lowest value, rounded down, is
* used at every corner because a lower level can only report more overlap.
let level = 1.05

* CLOCK SPLITTER
meas tran clkp_rise when v(clk_p)=$&half rise=1 from=21n
meas tran clkp_fall when v(clk_p)=$&half fall=1 from=$&clkp_rise
meas tran clkp_next when v(clk_p)=$&half rise=1 from=$&clkp_fall
let window = clkp_rise - 300p
meas tran clkn_fall when v(clk_n)=$&half fall=1 from=$&window
let window = clkp_fall - 300p
meas tran clkn_rise when v(clk_n)=$&half rise=1 from=$&window
meas tran clkn_next when v(clk_n)=$&half fall=1 from=$&clkn_rise
let skew_rise = abs(clkp_rise - clkn_fall) * 1e12
let skew_fall = abs(clkp_fall - clkn_rise) * 1e12
let skew_ps = skew_rise
if skew_fall > skew_rise
  let skew_ps = skew_fall
end
print skew_ps
let duty_pct = (clkp_fall - clkp_rise) / (clkp_next - clkp_rise) * 100
print duty_pct
let duty_pct = (clkn_next - clkn_rise) / (clkp_next - clkp_rise) * 100
print duty_pct

* RING OUTPUTS
* lo0 is timed by clk_p and lo1 by clk_n, so both widths are printed.
meas tran lo0_rise when v(lo0)=$&half rise=1 from=21n
meas tran lo0_fall when v(lo0)=$&half fall=1 from=$&lo0_rise
meas tran lo0_next when v(lo0)=$&half rise=1 from=$&lo0_fall
meas tran lo1_rise when v(lo1)=$&half rise=1 from=$&lo0_rise
meas tran lo1_fall when v(lo1)=$&half fall=1 from=$&lo1_rise
let pulse_ps = (lo0_fall - lo0_rise) * 1e12
print pulse_ps
let pulse_ps = (lo1_fall - lo1_rise) * 1e12
print pulse_ps
let period_ns = (lo0_next - lo0_rise) * 1e9
print period_ns

* SWITCH GATES
* overlap = fall of gate j minus rise of gate j+1, both at the level above.
* Positive is the time two switches conduct together, negative is the gap.
meas tran gate0_fall when v(xmixer.gate0)=$&level fall=1 from=21n
meas tran gate1_fall when v(xmixer.gate1)=$&level fall=1 from=$&gate0_fall
meas tran gate2_fall when v(xmixer.gate2)=$&level fall=1 from=$&gate1_fall
meas tran gate3_fall when v(xmixer.gate3)=$&level fall=1 from=$&gate2_fall
meas tran gate4_fall when v(xmixer.gate4)=$&level fall=1 from=$&gate3_fall
meas tran gate5_fall when v(xmixer.gate5)=$&level fall=1 from=$&gate4_fall
meas tran gate6_fall when v(xmixer.gate6)=$&level fall=1 from=$&gate5_fall
meas tran gate7_fall when v(xmixer.gate7)=$&level fall=1 from=$&gate6_fall
let window = gate0_fall - 300p
meas tran gate1_rise when v(xmixer.gate1)=$&level rise=1 from=$&window
let window = gate1_fall - 300p
meas tran gate2_rise when v(xmixer.gate2)=$&level rise=1 from=$&window
let window = gate2_fall - 300p
meas tran gate3_rise when v(xmixer.gate3)=$&level rise=1 from=$&window
let window = gate3_fall - 300p
meas tran gate4_rise when v(xmixer.gate4)=$&level rise=1 from=$&window
let window = gate4_fall - 300p
meas tran gate5_rise when v(xmixer.gate5)=$&level rise=1 from=$&window
let window = gate5_fall - 300p
meas tran gate6_rise when v(xmixer.gate6)=$&level rise=1 from=$&window
let window = gate6_fall - 300p
meas tran gate7_rise when v(xmixer.gate7)=$&level rise=1 from=$&window
let window = gate7_fall - 300p
meas tran gate0_rise when v(xmixer.gate0)=$&level rise=1 from=$&window
let overlap = vector(8)
let overlap[0] = gate0_fall - gate1_rise
let overlap[1] = gate1_fall - gate2_rise
let overlap[2] = gate2_fall - gate3_rise
let overlap[3] = gate3_fall - gate4_rise
let overlap[4] = gate4_fall - gate5_rise
let overlap[5] = gate5_fall - gate6_rise
let overlap[6] = gate6_fall - gate7_rise
let overlap[7] = gate7_fall - gate0_rise
let overlap_ps = vecmax(overlap) * 1e12
print overlap_ps
rusage totalcputime
.endc

.end
