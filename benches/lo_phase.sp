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
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 10p 28n
wrdata lo_phase.dat v(vdd) v(clk_p) v(clk_n) v(lo0) v(lo1) v(xmixer.gate0) v(xmixer.gate1) v(xmixer.gate2) v(xmixer.gate3) v(xmixer.gate4) v(xmixer.gate5) v(xmixer.gate6) v(xmixer.gate7)
rusage totalcputime
.endc

.end
