v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=ib0}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=ib1}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=ib2}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=ib3}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=vcm}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {CURRENT MIRROR  the bench pushes 20 uA into the diode. Each ib pin sinks 20 uA from one amplifier, L=2 for matching and output resistance} 0 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MDIODE L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 120 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 150 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 120 0 0 {name=MIB0 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 90 0 0 {name=l5 sig_type=std_logic lab=ib0}
C {devices/lab_pin.sym} 360 120 0 1 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 400 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 120 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 120 0 0 {name=MIB1 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 90 0 0 {name=l9 sig_type=std_logic lab=ib1}
C {devices/lab_pin.sym} 740 120 0 1 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 150 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 120 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 120 0 0 {name=MIB2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1160 90 0 0 {name=l13 sig_type=std_logic lab=ib2}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l14 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1160 150 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1520 120 0 0 {name=MIB3 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1540 90 0 0 {name=l17 sig_type=std_logic lab=ib3}
C {devices/lab_pin.sym} 1500 120 0 1 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1540 150 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l20 sig_type=std_logic lab=vss}
T {VCM DIVIDER  four equal 6.4 kOhm res_high_po segments give vdd/4 by ratio at 70 uA, 1.9 pF MIM bypass puts the divider pole near 17 MHz} 0 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 380 0 0 {name=RTOP1 W=1.41 L=27.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 350 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 410 0 0 {name=l22 sig_type=std_logic lab=div_2}
C {devices/lab_pin.sym} -20 380 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 380 0 0 {name=RTOP2 W=1.41 L=27.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 0 {name=l24 sig_type=std_logic lab=div_2}
C {devices/lab_pin.sym} 380 410 0 0 {name=l25 sig_type=std_logic lab=div_1}
C {devices/lab_pin.sym} 360 380 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 380 0 0 {name=RTOP3 W=1.41 L=27.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 760 350 0 0 {name=l27 sig_type=std_logic lab=div_1}
C {devices/lab_pin.sym} 760 410 0 0 {name=l28 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 740 380 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 380 0 0 {name=RBOT W=1.41 L=27.4 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1140 350 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1140 410 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 380 0 0 {name=CBYP W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l33 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l34 sig_type=std_logic lab=vss}
