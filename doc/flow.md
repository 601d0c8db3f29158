# Control logic flow

csb_ctrl goes from rtl/csb_ctrl.sv to a routed block on sky130hd through the stock OpenROAD flow scripts, unchanged, with our own flow/config.mk and flow/constraint.sdc. flow/run.tcl runs the whole flow once in a work folder outside the source tree ($SIGNOFF_DIR under signoff, build/flow otherwise), times the routed block at the slow and the fast corner, and prints the figures of the flow rows. `signoff sim signoff/easel_octet.toml flow --corner tt` runs it as the command bench `flow`.

![Routed csb_ctrl](csb_ctrl_routed.png)

## Flow settings

| Setting | Value |
|---|---|
| Clock | clk, 20 ns (50 MHz), 0.2 ns uncertainty |
| Input delay, rst_n and SPI inputs | 8 ns (40 % of the period) |
| Output delay, code and spi_miso | 8 ns |
| Load | 0.6 pF on each code bit, 0.05 pF on spi_miso |
| Liberty corners | slow: ss_100C_1v60, fast: ff_n40C_1v95 |
| Repair margins | 0.2 ns setup, 0.1 ns hold |
| Core utilisation, placement density | 30 %, 0.55 |
| Router seed, threads | OR_SEED 42, NUM_CORES 2 |

The SPI inputs and the release of rst_n are asynchronous to clk and land on two-flop synchronisers, so their input delay only bounds the wire from the pin to the first stage. The code bits hold the network's switches static between writes. spi_miso is sampled by the host at least one clk period after it moves, because sclk stays low for at least four periods. An output delay of 40 % of the period is therefore generous for both. Each code bit drives the gates of its leg switch in all eight phases, up to 320 um of 0.15 um nfet_01v8 for code4 and code8, which gives the 0.6 pF load.

The flow repairs setup and hold at both Liberty corners in every step, so no corner is repaired alone. The constraints do not depend on the clock tree, so the stock timing repair after clock tree synthesis is kept.

## Sign-off figures

After the flow, run.tcl opens the routed database (6_final.odb) in one OpenROAD session for each corner with only that corner's Liberty loaded. Each session reads flow/constraint.sdc, the SPEF that the flow extracts with OpenRCX and the platform's rules (6_final.spef), propagates the clock and derates cell and net delays by 5 % (0.95 early, 1.05 late). Setup, hold, recovery and removal checks all count.

| Figure | Taken from |
|---|---|
| setup_slack_ns | smaller worst setup or recovery slack of the two corners |
| hold_slack_ns | smaller worst hold or removal slack of the two corners |
| violations | records in the detailed router's 5_route_drc.rpt plus the antenna nets of the final check_antennas (drt_antennas.log) |

The router's report is empty when nothing is left, so its count must equal the last "Number of violations" of the route log. The antenna count is the last ANT-0002 line of the same log, and the report must list a net exactly when that count is above zero. A missing report, a log that stops before the route completes, or a figure that is not a number stops the bench with a non-zero exit. tests/flow.test holds the parsers' cases.

## Results

With the deep mode in the code table, `signoff sim signoff/easel_octet.toml flow --corner tt` on 2026-12-21 at 568261c gave the figures below. Before it, with two modes, three runs with the flow scripts of 7467712 gave the same figures to the last digit, and so did the flow bench of the fresh-clone CI run at b37806f (setup slack 8.805 and 10.605 ns, hold slack 0.745 and 0.095 ns, 145 cells with 37 flops, 1973 um2 at 38 %).

| Figure | slow | fast | Row |
|---|---|---|---|
| Worst setup slack | 8.814 ns | 10.642 ns | at least 0 |
| Worst hold slack | 0.745 ns | 0.100 ns | at least 0 |

| Result | Value |
|---|---|
| Routing violations after detailed route | 0 |
| Antenna violations | 0 |
| Cells, without fill and tap cells | 160 (40 flops) |
| Design area, utilisation | 2163 um2, 39 % |
| Die | 75.1 x 75.1 um |
| Run time on 2 threads | 172 to 212 s wall, 229 to 271 s CPU |

The worst setup path at the slow corner is the clock-to-output path of a code bit into its 0.6 pF load. The worst hold path at the fast corner is the hold loop of a mode register bit through one AND gate, with the 0.2 ns uncertainty counted on the hold side too. Pin access, which the global and the detailed router each run, takes about half of the CPU time.

The kit's KLayout deck (sky130A_mr.drc, front and back end) found nothing on the flow's GDS in one run outside the bench, so the tie cells of the constant code bits did not break npc.2 here. The bench does not run that deck.
