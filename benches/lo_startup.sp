lo_startup: pulses left in the ring from each starting state
.include ../spice/lo_ring.spice

.param s1=0 s3=0 s5=0 s7=0 e4=0 ramp=0 tclk=1n
.param vstart={(1-ramp)*vdd}

* SUPPLY AND CLOCK
Vdd vdd 0 PWL(0 {vstart} 10n {vdd})
Vss vss 0 0
Vclk clk_src 0 PULSE(0 {vdd} {tclk} 50p 50p 575p 1.25n)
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

* STARTING STATE
* Only the odd registers hold a state while clk_in is low. Each one is set
* at full supply through its output and its dynamic node, because an
* operating point left to itself can settle half-way. e4 sets even register
* 4 as well, which is transparent then and must lose it. The clock starts at
* tclk: 1 ns lets the state settle first, 0.2 ns is a clock already running
* when the state appears.
.ic v(lo0)=0 v(lo2)=0 v(lo4)={e4*vstart} v(lo6)=0
.ic v(xring.xreg4.held_b)={(1-e4)*vstart}
.ic v(lo1)={s1*vstart} v(lo3)={s3*vstart} v(lo5)={s5*vstart} v(lo7)={s7*vstart}
.ic v(xring.xreg1.held_b)={(1-s1)*vstart} v(xring.xreg3.held_b)={(1-s3)*vstart}
.ic v(xring.xreg5.held_b)={(1-s5)*vstart} v(xring.xreg7.held_b)={(1-s7)*vstart}
.ic v(bi0)=0.45 v(bi1)=0.45 v(bi2)=0.45 v(bi3)=0.45
.ic v(bi4)=0.45 v(bi5)=0.45 v(bi6)=0.45 v(bi7)=0.45

.save vdd lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 xring.xreg4.held_b

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* cases 0 to 6, clock held until 1 ns: all low, two pulses two apart, two
* four apart, all high, three pulses, an even and an odd register set
* together, supply ramp. Cases 7 to 11, clock running from 0.2 ns: {1, 3},
* {1, 5}, {1, 3, 5}, {1, 3, 7} and {3, 5}.
foreach case 0 1 2 3 4 5 6 7 8 9 10 11
  if $case = 1
    alterparam s1=1
    alterparam s3=1
    reset
  end
  if $case = 2
    alterparam s3=0
    alterparam s5=1
    reset
  end
  if $case = 3
    alterparam s3=1
    alterparam s7=1
    reset
  end
  if $case = 4
    alterparam s7=0
    reset
  end
  if $case = 5
    alterparam s3=0
    alterparam s5=0
    alterparam e4=1
    reset
  end
  if $case = 6
    alterparam s1=0
    alterparam e4=0
    alterparam ramp=1
    reset
  end
  if $case = 7
    alterparam ramp=0
    alterparam tclk=0.2n
    alterparam s1=1
    alterparam s3=1
    reset
  end
  if $case = 8
    alterparam s3=0
    alterparam s5=1
    reset
  end
  if $case = 9
    alterparam s3=1
    reset
  end
  if $case = 10
    alterparam s5=0
    alterparam s7=1
    reset
  end
  if $case = 11
    alterparam s1=0
    alterparam s7=0
    alterparam s5=1
    reset
  end

  tran 20p 31n
  wrdata lo_startup_case{$case}.dat v(vdd) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) v(xring.xreg4.held_b)
end
rusage totalcputime
.endc

.end
