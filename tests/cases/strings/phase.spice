X0 out m1 vss sky130_fd_pr__res_high_po w=0.35 l=30.65
X1 m1 leg vss sky130_fd_pr__res_high_po w=0.35 l=30.65
X2 out m2 vss sky130_fd_pr__res_high_po w=0.35 l=30.65
X3 leg m2 vss sky130_fd_pr__res_high_po w=0.35 l=30.65
X4 out m3 vss sky130_fd_pr__res_high_po w=0.35 l=30.65
X5 m3 other vss sky130_fd_pr__res_high_po w=0.35 l=30.65
X6 leg code0 in0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
C0 m1 vss 2f
C1 m2 vss 3f
C2 m1 m2 0.7f
C3 m3 out 1f
