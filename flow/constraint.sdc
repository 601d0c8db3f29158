current_design csb_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# SPI AND RESET INPUTS
# The SPI pins and the release of rst_n are asynchronous to clk and are
# caught by synchronisers, so their input delay only bounds the wire from the
# pin to the first stage. 40 % of the period leaves that wire 12 ns.
set inputs [get_ports {rst_n spi_sclk spi_csn spi_mosi}]
set_input_delay [expr {0.4 * $period}] -clock clk $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $inputs

# OUTPUTS
# code holds the network's switches static between mode writes and spi_miso
# is sampled by the SPI master at least one clk period after it changes, so
# both only need to settle within 60 % of the period.
set_output_delay [expr {0.4 * $period}] -clock clk [all_outputs]

# Each code bit drives the gates of its leg switch in all eight phases,
# up to 320 um of 0.15 um nfet_01v8 (code4 and code8), about 0.6 pF.
set_load 0.6 [get_ports {code[*]}]
set_load 0.05 [get_ports spi_miso]
