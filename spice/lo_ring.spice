.subckt lo_ring clk_p clk_n lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd vss

* REGISTERS
* Even registers output while clk_p is high, odd ones while clk_n is high.
* kill_a and kill_b take empty of the registers one and three stages ahead.
* Those registers run on the other clock, so they hold while this one
* samples: a pulse with another pulse two or four stages ahead is not
* taken, and a held pulse is never cut short.
xreg0 lo7 lo0 qb0 empty0 clk_p clk_n empty1 empty3 start vdd vss lo_reg
xreg1 lo0 lo1 qb1 empty1 clk_n clk_p empty2 empty4 vss vdd vss lo_reg
xreg2 lo1 lo2 qb2 empty2 clk_p clk_n empty3 empty5 vss vdd vss lo_reg
xreg3 lo2 lo3 qb3 empty3 clk_n clk_p empty4 empty6 vss vdd vss lo_reg
xreg4 lo3 lo4 qb4 empty4 clk_p clk_n empty5 empty7 vss vdd vss lo_reg
xreg5 lo4 lo5 qb5 empty5 clk_n clk_p empty6 empty0 vss vdd vss lo_reg
xreg6 lo5 lo6 qb6 empty6 clk_p clk_n empty7 empty1 vss vdd vss lo_reg
xreg7 lo6 lo7 qb7 empty7 clk_n clk_p empty0 empty2 vss vdd vss lo_reg

* START-UP
xstart lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 start vdd vss lo_start

* WIRE-LOAD ESTIMATES
* Clock trunks run past all eight registers, lo lines run to the mixer
* drivers, empty lines to the registers one and three stages behind.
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
cwire_empty0 empty0 vss 5f
cwire_empty1 empty1 vss 5f
cwire_empty2 empty2 vss 5f
cwire_empty3 empty3 vss 5f
cwire_empty4 empty4 vss 5f
cwire_empty5 empty5 vss 5f
cwire_empty6 empty6 vss 5f
cwire_empty7 empty7 vss 5f

.ends lo_ring
