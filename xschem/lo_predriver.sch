v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PRE-DRIVERS} 60 -700 0 0 0.3 0.3 {}
T {Three inverters per phase into the final driver of mixer_core. lo_j high drives lob_j low.
Slices 1 to 7 repeat slice 0. The P/N ratios are skewed on purpose: with the register's,
they hold the gap between adjacent switch gates within 0 to 20 ps at every corner
(slow rise of stage 1 and fast fall of stage 3 delay the falling gate).} 60 -670 0 0 0.2 0.2 {}
T {wire-load estimate, lob line
to the LO entry of the core} 500 -500 0 0 0.15 0.15 {}
T {0.5/0.6} 130 -620 0 0 0.15 0.15 {}
T {1.51/1} 230 -620 0 0 0.15 0.15 {}
T {10.77/5.87} 330 -620 0 0 0.15 0.15 {}
C {devices/ipin.sym} -500 -640 0 0 {name=p1 lab=lo0}
C {devices/ipin.sym} -500 -620 0 0 {name=p2 lab=lo1}
C {devices/ipin.sym} -500 -600 0 0 {name=p3 lab=lo2}
C {devices/ipin.sym} -500 -580 0 0 {name=p4 lab=lo3}
C {devices/ipin.sym} -500 -560 0 0 {name=p5 lab=lo4}
C {devices/ipin.sym} -500 -540 0 0 {name=p6 lab=lo5}
C {devices/ipin.sym} -500 -520 0 0 {name=p7 lab=lo6}
C {devices/ipin.sym} -500 -500 0 0 {name=p8 lab=lo7}
C {devices/opin.sym} -500 -480 0 0 {name=p9 lab=lob0}
C {devices/opin.sym} -500 -460 0 0 {name=p10 lab=lob1}
C {devices/opin.sym} -500 -440 0 0 {name=p11 lab=lob2}
C {devices/opin.sym} -500 -420 0 0 {name=p12 lab=lob3}
C {devices/opin.sym} -500 -400 0 0 {name=p13 lab=lob4}
C {devices/opin.sym} -500 -380 0 0 {name=p14 lab=lob5}
C {devices/opin.sym} -500 -360 0 0 {name=p15 lab=lob6}
C {devices/opin.sym} -500 -340 0 0 {name=p16 lab=lob7}
C {devices/iopin.sym} -500 -320 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -500 -300 0 0 {name=p18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=M01 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 0 1 {name=l0_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -560 0 0 {name=l0_2 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l0_3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -530 0 1 {name=l0_4 sig_type=std_logic lab=drive0_1}
C {sky130_fd_pr/nfet_01v8.sym} 100 -440 0 0 {name=M02 W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 1 {name=l0_5 sig_type=std_logic lab=drive0_1}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l0_6 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l0_7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l0_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=M03 W=1.51 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l0_9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l0_10 sig_type=std_logic lab=drive0_1}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l0_11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l0_12 sig_type=std_logic lab=drive0_2}
C {sky130_fd_pr/nfet_01v8.sym} 200 -440 0 0 {name=M04 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l0_13 sig_type=std_logic lab=drive0_2}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l0_14 sig_type=std_logic lab=drive0_1}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l0_15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l0_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=M05 W=10.77 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -590 0 1 {name=l0_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -560 0 0 {name=l0_18 sig_type=std_logic lab=drive0_2}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l0_19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -530 0 1 {name=l0_20 sig_type=std_logic lab=lob0}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=M06 W=5.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l0_21 sig_type=std_logic lab=lob0}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l0_22 sig_type=std_logic lab=drive0_2}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l0_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l0_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l1_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l1_2 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l1_3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l1_4 sig_type=std_logic lab=drive1_1}
C {sky130_fd_pr/nfet_01v8.sym} 600 -440 0 0 {name=M12 W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 1 {name=l1_5 sig_type=std_logic lab=drive1_1}
C {devices/lab_pin.sym} 580 -440 0 0 {name=l1_6 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 620 -440 0 1 {name=l1_7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -410 0 1 {name=l1_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -560 0 0 {name=M13 W=1.51 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -590 0 1 {name=l1_9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -560 0 0 {name=l1_10 sig_type=std_logic lab=drive1_1}
C {devices/lab_pin.sym} 720 -560 0 1 {name=l1_11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l1_12 sig_type=std_logic lab=drive1_2}
C {sky130_fd_pr/nfet_01v8.sym} 700 -440 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l1_13 sig_type=std_logic lab=drive1_2}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l1_14 sig_type=std_logic lab=drive1_1}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l1_15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l1_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -560 0 0 {name=M15 W=10.77 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -590 0 1 {name=l1_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -560 0 0 {name=l1_18 sig_type=std_logic lab=drive1_2}
C {devices/lab_pin.sym} 820 -560 0 1 {name=l1_19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l1_20 sig_type=std_logic lab=lob1}
C {sky130_fd_pr/nfet_01v8.sym} 800 -440 0 0 {name=M16 W=5.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l1_21 sig_type=std_logic lab=lob1}
C {devices/lab_pin.sym} 780 -440 0 0 {name=l1_22 sig_type=std_logic lab=drive1_2}
C {devices/lab_pin.sym} 820 -440 0 1 {name=l1_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -410 0 1 {name=l1_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -560 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -590 0 1 {name=l2_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -560 0 0 {name=l2_2 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l2_3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l2_4 sig_type=std_logic lab=drive2_1}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -440 0 0 {name=M22 W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l2_5 sig_type=std_logic lab=drive2_1}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=l2_6 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l2_7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l2_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -560 0 0 {name=M23 W=1.51 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l2_9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l2_10 sig_type=std_logic lab=drive2_1}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l2_11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l2_12 sig_type=std_logic lab=drive2_2}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -440 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l2_13 sig_type=std_logic lab=drive2_2}
C {devices/lab_pin.sym} 1180 -440 0 0 {name=l2_14 sig_type=std_logic lab=drive2_1}
C {devices/lab_pin.sym} 1220 -440 0 1 {name=l2_15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=l2_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -560 0 0 {name=M25 W=10.77 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -590 0 1 {name=l2_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -560 0 0 {name=l2_18 sig_type=std_logic lab=drive2_2}
C {devices/lab_pin.sym} 1320 -560 0 1 {name=l2_19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l2_20 sig_type=std_logic lab=lob2}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -440 0 0 {name=M26 W=5.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l2_21 sig_type=std_logic lab=lob2}
C {devices/lab_pin.sym} 1280 -440 0 0 {name=l2_22 sig_type=std_logic lab=drive2_2}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l2_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l2_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 0 0 {name=M31 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -590 0 1 {name=l3_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -560 0 0 {name=l3_2 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 1620 -560 0 1 {name=l3_3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l3_4 sig_type=std_logic lab=drive3_1}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -440 0 0 {name=M32 W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l3_5 sig_type=std_logic lab=drive3_1}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l3_6 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 1620 -440 0 1 {name=l3_7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -410 0 1 {name=l3_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -560 0 0 {name=M33 W=1.51 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -590 0 1 {name=l3_9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -560 0 0 {name=l3_10 sig_type=std_logic lab=drive3_1}
C {devices/lab_pin.sym} 1720 -560 0 1 {name=l3_11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l3_12 sig_type=std_logic lab=drive3_2}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -440 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l3_13 sig_type=std_logic lab=drive3_2}
C {devices/lab_pin.sym} 1680 -440 0 0 {name=l3_14 sig_type=std_logic lab=drive3_1}
C {devices/lab_pin.sym} 1720 -440 0 1 {name=l3_15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -410 0 1 {name=l3_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -560 0 0 {name=M35 W=10.77 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -590 0 1 {name=l3_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l3_18 sig_type=std_logic lab=drive3_2}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l3_19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l3_20 sig_type=std_logic lab=lob3}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -440 0 0 {name=M36 W=5.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -470 0 1 {name=l3_21 sig_type=std_logic lab=lob3}
C {devices/lab_pin.sym} 1780 -440 0 0 {name=l3_22 sig_type=std_logic lab=drive3_2}
C {devices/lab_pin.sym} 1820 -440 0 1 {name=l3_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -410 0 1 {name=l3_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -560 0 0 {name=M41 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -590 0 1 {name=l4_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -560 0 0 {name=l4_2 sig_type=std_logic lab=lo4}
C {devices/lab_pin.sym} 2120 -560 0 1 {name=l4_3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l4_4 sig_type=std_logic lab=drive4_1}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -440 0 0 {name=M42 W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l4_5 sig_type=std_logic lab=drive4_1}
C {devices/lab_pin.sym} 2080 -440 0 0 {name=l4_6 sig_type=std_logic lab=lo4}
C {devices/lab_pin.sym} 2120 -440 0 1 {name=l4_7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -410 0 1 {name=l4_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -560 0 0 {name=M43 W=1.51 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -590 0 1 {name=l4_9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 -560 0 0 {name=l4_10 sig_type=std_logic lab=drive4_1}
C {devices/lab_pin.sym} 2220 -560 0 1 {name=l4_11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -530 0 1 {name=l4_12 sig_type=std_logic lab=drive4_2}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -440 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -470 0 1 {name=l4_13 sig_type=std_logic lab=drive4_2}
C {devices/lab_pin.sym} 2180 -440 0 0 {name=l4_14 sig_type=std_logic lab=drive4_1}
C {devices/lab_pin.sym} 2220 -440 0 1 {name=l4_15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -410 0 1 {name=l4_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -560 0 0 {name=M45 W=10.77 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -590 0 1 {name=l4_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -560 0 0 {name=l4_18 sig_type=std_logic lab=drive4_2}
C {devices/lab_pin.sym} 2320 -560 0 1 {name=l4_19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=l4_20 sig_type=std_logic lab=lob4}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -440 0 0 {name=M46 W=5.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=l4_21 sig_type=std_logic lab=lob4}
C {devices/lab_pin.sym} 2280 -440 0 0 {name=l4_22 sig_type=std_logic lab=drive4_2}
C {devices/lab_pin.sym} 2320 -440 0 1 {name=l4_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -410 0 1 {name=l4_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -560 0 0 {name=M51 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -590 0 1 {name=l5_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2580 -560 0 0 {name=l5_2 sig_type=std_logic lab=lo5}
C {devices/lab_pin.sym} 2620 -560 0 1 {name=l5_3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l5_4 sig_type=std_logic lab=drive5_1}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -440 0 0 {name=M52 W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l5_5 sig_type=std_logic lab=drive5_1}
C {devices/lab_pin.sym} 2580 -440 0 0 {name=l5_6 sig_type=std_logic lab=lo5}
C {devices/lab_pin.sym} 2620 -440 0 1 {name=l5_7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 -410 0 1 {name=l5_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -560 0 0 {name=M53 W=1.51 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -590 0 1 {name=l5_9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -560 0 0 {name=l5_10 sig_type=std_logic lab=drive5_1}
C {devices/lab_pin.sym} 2720 -560 0 1 {name=l5_11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2720 -530 0 1 {name=l5_12 sig_type=std_logic lab=drive5_2}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -440 0 0 {name=M54 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -470 0 1 {name=l5_13 sig_type=std_logic lab=drive5_2}
C {devices/lab_pin.sym} 2680 -440 0 0 {name=l5_14 sig_type=std_logic lab=drive5_1}
C {devices/lab_pin.sym} 2720 -440 0 1 {name=l5_15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -410 0 1 {name=l5_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -560 0 0 {name=M55 W=10.77 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -590 0 1 {name=l5_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 -560 0 0 {name=l5_18 sig_type=std_logic lab=drive5_2}
C {devices/lab_pin.sym} 2820 -560 0 1 {name=l5_19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l5_20 sig_type=std_logic lab=lob5}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -440 0 0 {name=M56 W=5.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l5_21 sig_type=std_logic lab=lob5}
C {devices/lab_pin.sym} 2780 -440 0 0 {name=l5_22 sig_type=std_logic lab=drive5_2}
C {devices/lab_pin.sym} 2820 -440 0 1 {name=l5_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -410 0 1 {name=l5_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -560 0 0 {name=M61 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -590 0 1 {name=l6_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3080 -560 0 0 {name=l6_2 sig_type=std_logic lab=lo6}
C {devices/lab_pin.sym} 3120 -560 0 1 {name=l6_3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -530 0 1 {name=l6_4 sig_type=std_logic lab=drive6_1}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -440 0 0 {name=M62 W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -470 0 1 {name=l6_5 sig_type=std_logic lab=drive6_1}
C {devices/lab_pin.sym} 3080 -440 0 0 {name=l6_6 sig_type=std_logic lab=lo6}
C {devices/lab_pin.sym} 3120 -440 0 1 {name=l6_7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3120 -410 0 1 {name=l6_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -560 0 0 {name=M63 W=1.51 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -590 0 1 {name=l6_9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 -560 0 0 {name=l6_10 sig_type=std_logic lab=drive6_1}
C {devices/lab_pin.sym} 3220 -560 0 1 {name=l6_11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3220 -530 0 1 {name=l6_12 sig_type=std_logic lab=drive6_2}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -440 0 0 {name=M64 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=l6_13 sig_type=std_logic lab=drive6_2}
C {devices/lab_pin.sym} 3180 -440 0 0 {name=l6_14 sig_type=std_logic lab=drive6_1}
C {devices/lab_pin.sym} 3220 -440 0 1 {name=l6_15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 -410 0 1 {name=l6_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -560 0 0 {name=M65 W=10.77 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -590 0 1 {name=l6_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -560 0 0 {name=l6_18 sig_type=std_logic lab=drive6_2}
C {devices/lab_pin.sym} 3320 -560 0 1 {name=l6_19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3320 -530 0 1 {name=l6_20 sig_type=std_logic lab=lob6}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -440 0 0 {name=M66 W=5.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -470 0 1 {name=l6_21 sig_type=std_logic lab=lob6}
C {devices/lab_pin.sym} 3280 -440 0 0 {name=l6_22 sig_type=std_logic lab=drive6_2}
C {devices/lab_pin.sym} 3320 -440 0 1 {name=l6_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -410 0 1 {name=l6_24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -560 0 0 {name=M71 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -590 0 1 {name=l7_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 -560 0 0 {name=l7_2 sig_type=std_logic lab=lo7}
C {devices/lab_pin.sym} 3620 -560 0 1 {name=l7_3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3620 -530 0 1 {name=l7_4 sig_type=std_logic lab=drive7_1}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -440 0 0 {name=M72 W=0.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -470 0 1 {name=l7_5 sig_type=std_logic lab=drive7_1}
C {devices/lab_pin.sym} 3580 -440 0 0 {name=l7_6 sig_type=std_logic lab=lo7}
C {devices/lab_pin.sym} 3620 -440 0 1 {name=l7_7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3620 -410 0 1 {name=l7_8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -560 0 0 {name=M73 W=1.51 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -590 0 1 {name=l7_9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3680 -560 0 0 {name=l7_10 sig_type=std_logic lab=drive7_1}
C {devices/lab_pin.sym} 3720 -560 0 1 {name=l7_11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3720 -530 0 1 {name=l7_12 sig_type=std_logic lab=drive7_2}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -440 0 0 {name=M74 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 -470 0 1 {name=l7_13 sig_type=std_logic lab=drive7_2}
C {devices/lab_pin.sym} 3680 -440 0 0 {name=l7_14 sig_type=std_logic lab=drive7_1}
C {devices/lab_pin.sym} 3720 -440 0 1 {name=l7_15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3720 -410 0 1 {name=l7_16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -560 0 0 {name=M75 W=10.77 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -590 0 1 {name=l7_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3780 -560 0 0 {name=l7_18 sig_type=std_logic lab=drive7_2}
C {devices/lab_pin.sym} 3820 -560 0 1 {name=l7_19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3820 -530 0 1 {name=l7_20 sig_type=std_logic lab=lob7}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -440 0 0 {name=M76 W=5.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -470 0 1 {name=l7_21 sig_type=std_logic lab=lob7}
C {devices/lab_pin.sym} 3780 -440 0 0 {name=l7_22 sig_type=std_logic lab=drive7_2}
C {devices/lab_pin.sym} 3820 -440 0 1 {name=l7_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 -410 0 1 {name=l7_24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 -500 0 0 {name=CW0 m=1 value=30f}
C {devices/lab_pin.sym} 480 -530 0 1 {name=lw0_1 sig_type=std_logic lab=lob0}
C {devices/lab_pin.sym} 480 -470 0 1 {name=lw0_2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 980 -500 0 0 {name=CW1 m=1 value=30f}
C {devices/lab_pin.sym} 980 -530 0 1 {name=lw1_1 sig_type=std_logic lab=lob1}
C {devices/lab_pin.sym} 980 -470 0 1 {name=lw1_2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1480 -500 0 0 {name=CW2 m=1 value=30f}
C {devices/lab_pin.sym} 1480 -530 0 1 {name=lw2_1 sig_type=std_logic lab=lob2}
C {devices/lab_pin.sym} 1480 -470 0 1 {name=lw2_2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1980 -500 0 0 {name=CW3 m=1 value=30f}
C {devices/lab_pin.sym} 1980 -530 0 1 {name=lw3_1 sig_type=std_logic lab=lob3}
C {devices/lab_pin.sym} 1980 -470 0 1 {name=lw3_2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2480 -500 0 0 {name=CW4 m=1 value=30f}
C {devices/lab_pin.sym} 2480 -530 0 1 {name=lw4_1 sig_type=std_logic lab=lob4}
C {devices/lab_pin.sym} 2480 -470 0 1 {name=lw4_2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2980 -500 0 0 {name=CW5 m=1 value=30f}
C {devices/lab_pin.sym} 2980 -530 0 1 {name=lw5_1 sig_type=std_logic lab=lob5}
C {devices/lab_pin.sym} 2980 -470 0 1 {name=lw5_2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3480 -500 0 0 {name=CW6 m=1 value=30f}
C {devices/lab_pin.sym} 3480 -530 0 1 {name=lw6_1 sig_type=std_logic lab=lob6}
C {devices/lab_pin.sym} 3480 -470 0 1 {name=lw6_2 sig_type=std_logic lab=vss}
C {devices/capa.sym} 3980 -500 0 0 {name=CW7 m=1 value=30f}
C {devices/lab_pin.sym} 3980 -530 0 1 {name=lw7_1 sig_type=std_logic lab=lob7}
C {devices/lab_pin.sym} 3980 -470 0 1 {name=lw7_2 sig_type=std_logic lab=vss}
