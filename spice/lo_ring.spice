.subckt lo_ring clk_p clk_n lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* REGISTERS
* Even registers output while clk_p is high, odd ones while clk_n is high.
* kill_a and kill_b take qb of the registers two and four stages ahead.
xreg0 lo7 lo0 qb0 clk_p clk_n qb2 qb4 start vdd vss lo_reg
xreg1 lo0 lo1 qb1 clk_n clk_p qb3 qb5 vss vdd vss lo_reg
xreg2 lo1 lo2 qb2 clk_p clk_n qb4 qb6 vss vdd vss lo_reg
xreg3 lo2 lo3 qb3 clk_n clk_p qb5 qb7 vss vdd vss lo_reg
xreg4 lo3 lo4 qb4 clk_p clk_n qb6 qb0 vss vdd vss lo_reg
xreg5 lo4 lo5 qb5 clk_n clk_p qb7 qb1 vss vdd vss lo_reg
xreg6 lo5 lo6 qb6 clk_p clk_n qb0 qb2 vss vdd vss lo_reg
xreg7 lo6 lo7 qb7 clk_n clk_p qb1 qb3 vss vdd vss lo_reg

* START-UP
xstart lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 start vdd vss lo_start

* WIRE-LOAD ESTIMATES
* Clock trunks run past all eight registers, lo lines run to the mixer drivers.
cwire_clk_p clk_p vss 30f
cwire_clk_n clk_n vss 30f
cwire_lo0 lo0 vss 10f
cwire_lo1 lo1 vss 10f
cwire_lo2 lo2 vss 10f
cwire_lo3 lo3 vss 10f
cwire_lo4 lo4 vss 10f
cwire_lo5 lo5 vss 10f
cwire_lo6 lo6 vss 10f
cwire_lo7 lo7 vss 10f

.ends lo_ring
