v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC COUPLING AND RF NODE} -360 -700 0 0 0.3 0.3 {}
T {Bottom plate (c1) of Cac faces the RF node.} -360 -670 0 0 0.2 0.2 {}
T {55 x 30/30 um, 100 pF} -150 -310 0 0 0.15 0.15 {}
T {FINAL DRIVERS} 60 -700 0 0 0.3 0.3 {}
T {The last inverter of each phase. lob_j low turns switch j on.
Slices 1 to 7 repeat slice 0.} 60 -670 0 0 0.2 0.2 {}
T {36/16, PMOS slightly weak
for an early gate fall} 430 -640 0 0 0.15 0.15 {}
T {SWITCHES AND BASEBAND CAPACITORS} 60 -380 0 0 0.3 0.3 {}
T {150/0.15 nf=30, Rsw below 15 Ohm
at ss_hot with the source at 0.45 V} 130 -250 0 0 0.15 0.15 {}
T {33 x 30/30 um, 60 pF} 440 -250 0 0 0.15 0.15 {}
C {devices/iopin.sym} -500 -640 0 0 {name=p1 lab=rf_in}
C {devices/ipin.sym} -500 -620 0 0 {name=p2 lab=lob0}
C {devices/ipin.sym} -500 -600 0 0 {name=p3 lab=lob1}
C {devices/ipin.sym} -500 -580 0 0 {name=p4 lab=lob2}
C {devices/ipin.sym} -500 -560 0 0 {name=p5 lab=lob3}
C {devices/ipin.sym} -500 -540 0 0 {name=p6 lab=lob4}
C {devices/ipin.sym} -500 -520 0 0 {name=p7 lab=lob5}
C {devices/ipin.sym} -500 -500 0 0 {name=p8 lab=lob6}
C {devices/ipin.sym} -500 -480 0 0 {name=p9 lab=lob7}
C {devices/iopin.sym} -500 -460 0 0 {name=p10 lab=bi0}
C {devices/iopin.sym} -500 -440 0 0 {name=p11 lab=bi1}
C {devices/iopin.sym} -500 -420 0 0 {name=p12 lab=bi2}
C {devices/iopin.sym} -500 -400 0 0 {name=p13 lab=bi3}
C {devices/iopin.sym} -500 -380 0 0 {name=p14 lab=bi4}
C {devices/iopin.sym} -500 -360 0 0 {name=p15 lab=bi5}
C {devices/iopin.sym} -500 -340 0 0 {name=p16 lab=bi6}
C {devices/iopin.sym} -500 -320 0 0 {name=p17 lab=bi7}
C {devices/iopin.sym} -500 -300 0 0 {name=p18 lab=vdd}
C {devices/iopin.sym} -500 -280 0 0 {name=p19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -300 0 0 {name=CAC model=cap_mim_m3_1 W=30 L=30 MF=55 spiceprefix=X}
C {devices/lab_pin.sym} -200 -330 0 1 {name=la1 sig_type=std_logic lab=rf_in}
C {devices/lab_pin.sym} -200 -270 0 1 {name=la2 sig_type=std_logic lab=rf}
C {sky130_fd_pr/pfet_01v8.sym} 400 -560 0 0 {name=M07 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -590 0 1 {name=l0_25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -560 0 0 {name=l0_26 sig_type=std_logic lab=lob0}
C {devices/lab_pin.sym} 420 -560 0 1 {name=l0_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l0_28 sig_type=std_logic lab=gate0}
C {sky130_fd_pr/nfet_01v8.sym} 400 -440 0 0 {name=M08 W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l0_29 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l0_30 sig_type=std_logic lab=lob0}
C {devices/lab_pin.sym} 420 -440 0 1 {name=l0_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l0_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MSW0 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l0_35 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l0_36 sig_type=std_logic lab=gate0}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l0_37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l0_38 sig_type=std_logic lab=bi0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 -300 0 0 {name=CB0 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l0_39 sig_type=std_logic lab=bi0}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l0_40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=M17 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l1_25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l1_26 sig_type=std_logic lab=lob1}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l1_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l1_28 sig_type=std_logic lab=gate1}
C {sky130_fd_pr/nfet_01v8.sym} 900 -440 0 0 {name=M18 W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -470 0 1 {name=l1_29 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 880 -440 0 0 {name=l1_30 sig_type=std_logic lab=lob1}
C {devices/lab_pin.sym} 920 -440 0 1 {name=l1_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -410 0 1 {name=l1_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MSW1 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l1_35 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l1_36 sig_type=std_logic lab=gate1}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l1_37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l1_38 sig_type=std_logic lab=bi1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -300 0 0 {name=CB1 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l1_39 sig_type=std_logic lab=bi1}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l1_40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -560 0 0 {name=M27 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -590 0 1 {name=l2_25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l2_26 sig_type=std_logic lab=lob2}
C {devices/lab_pin.sym} 1420 -560 0 1 {name=l2_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l2_28 sig_type=std_logic lab=gate2}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -440 0 0 {name=M28 W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l2_29 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1380 -440 0 0 {name=l2_30 sig_type=std_logic lab=lob2}
C {devices/lab_pin.sym} 1420 -440 0 1 {name=l2_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -410 0 1 {name=l2_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MSW2 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l2_35 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l2_36 sig_type=std_logic lab=gate2}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l2_37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l2_38 sig_type=std_logic lab=bi2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 -300 0 0 {name=CB2 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l2_39 sig_type=std_logic lab=bi2}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l2_40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -560 0 0 {name=M37 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -590 0 1 {name=l3_25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -560 0 0 {name=l3_26 sig_type=std_logic lab=lob3}
C {devices/lab_pin.sym} 1920 -560 0 1 {name=l3_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=l3_28 sig_type=std_logic lab=gate3}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -440 0 0 {name=M38 W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l3_29 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1880 -440 0 0 {name=l3_30 sig_type=std_logic lab=lob3}
C {devices/lab_pin.sym} 1920 -440 0 1 {name=l3_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l3_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MSW3 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l3_35 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l3_36 sig_type=std_logic lab=gate3}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l3_37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l3_38 sig_type=std_logic lab=bi3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -300 0 0 {name=CB3 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l3_39 sig_type=std_logic lab=bi3}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l3_40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -560 0 0 {name=M47 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -590 0 1 {name=l4_25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -560 0 0 {name=l4_26 sig_type=std_logic lab=lob4}
C {devices/lab_pin.sym} 2420 -560 0 1 {name=l4_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l4_28 sig_type=std_logic lab=gate4}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -440 0 0 {name=M48 W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l4_29 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 2380 -440 0 0 {name=l4_30 sig_type=std_logic lab=lob4}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=l4_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -410 0 1 {name=l4_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MSW4 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 1 {name=l4_35 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l4_36 sig_type=std_logic lab=gate4}
C {devices/lab_pin.sym} 2320 -300 0 1 {name=l4_37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 -270 0 1 {name=l4_38 sig_type=std_logic lab=bi4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2420 -300 0 0 {name=CB4 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l4_39 sig_type=std_logic lab=bi4}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l4_40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -560 0 0 {name=M57 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -590 0 1 {name=l5_25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -560 0 0 {name=l5_26 sig_type=std_logic lab=lob5}
C {devices/lab_pin.sym} 2920 -560 0 1 {name=l5_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -530 0 1 {name=l5_28 sig_type=std_logic lab=gate5}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -440 0 0 {name=M58 W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -470 0 1 {name=l5_29 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 2880 -440 0 0 {name=l5_30 sig_type=std_logic lab=lob5}
C {devices/lab_pin.sym} 2920 -440 0 1 {name=l5_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -410 0 1 {name=l5_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=MSW5 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -330 0 1 {name=l5_35 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 2780 -300 0 0 {name=l5_36 sig_type=std_logic lab=gate5}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l5_37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -270 0 1 {name=l5_38 sig_type=std_logic lab=bi5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -300 0 0 {name=CB5 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l5_39 sig_type=std_logic lab=bi5}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l5_40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -560 0 0 {name=M67 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -590 0 1 {name=l6_25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3380 -560 0 0 {name=l6_26 sig_type=std_logic lab=lob6}
C {devices/lab_pin.sym} 3420 -560 0 1 {name=l6_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -530 0 1 {name=l6_28 sig_type=std_logic lab=gate6}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -440 0 0 {name=M68 W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -470 0 1 {name=l6_29 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 3380 -440 0 0 {name=l6_30 sig_type=std_logic lab=lob6}
C {devices/lab_pin.sym} 3420 -440 0 1 {name=l6_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 -410 0 1 {name=l6_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -300 0 0 {name=MSW6 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 -330 0 1 {name=l6_35 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l6_36 sig_type=std_logic lab=gate6}
C {devices/lab_pin.sym} 3320 -300 0 1 {name=l6_37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 -270 0 1 {name=l6_38 sig_type=std_logic lab=bi6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 -300 0 0 {name=CB6 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -330 0 1 {name=l6_39 sig_type=std_logic lab=bi6}
C {devices/lab_pin.sym} 3420 -270 0 1 {name=l6_40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -560 0 0 {name=M77 W=36 L=0.15 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -590 0 1 {name=l7_25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 -560 0 0 {name=l7_26 sig_type=std_logic lab=lob7}
C {devices/lab_pin.sym} 3920 -560 0 1 {name=l7_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 -530 0 1 {name=l7_28 sig_type=std_logic lab=gate7}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -440 0 0 {name=M78 W=16 L=0.15 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -470 0 1 {name=l7_29 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 3880 -440 0 0 {name=l7_30 sig_type=std_logic lab=lob7}
C {devices/lab_pin.sym} 3920 -440 0 1 {name=l7_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -410 0 1 {name=l7_32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -300 0 0 {name=MSW7 W=150 L=0.15 nf=30 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -330 0 1 {name=l7_35 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l7_36 sig_type=std_logic lab=gate7}
C {devices/lab_pin.sym} 3820 -300 0 1 {name=l7_37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3820 -270 0 1 {name=l7_38 sig_type=std_logic lab=bi7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3920 -300 0 0 {name=CB7 model=cap_mim_m3_1 W=30 L=30 MF=33 spiceprefix=X}
C {devices/lab_pin.sym} 3920 -330 0 1 {name=l7_39 sig_type=std_logic lab=bi7}
C {devices/lab_pin.sym} 3920 -270 0 1 {name=l7_40 sig_type=std_logic lab=vss}
