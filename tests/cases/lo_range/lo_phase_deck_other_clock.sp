lo_phase: clock splitter skew and duty, LO pulse width, gate overlap
.include ../spice/lo_ring.spice

Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 450p 1n)
Rclk clk_src clk_in 50

.control
tran 10p 28n
.endc
.end
