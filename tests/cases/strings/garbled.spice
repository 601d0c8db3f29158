X0 out m1 vss sky130_fd_pr__res_high_po w=0.35 l=30.65
R1 m1 leg 1k
