v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LEG 0, CODE0..CODE4} 0 -620 0 0 0.4 0.4 {}
T {LEGS 3 AND 5, CODE5..CODE8} 1000 -620 0 0 0.4 0.4 {}
T {LEG 2, CODE9..CODE10} 2600 -620 0 0 0.4 0.4 {}
T {LEG 6, CODE11..CODE14} 3000 -620 0 0 0.4 0.4 {}
T {Unit conductance is 16 uS at tt, resistor and switch together (62.5k).
Every bit is made of unit strips of res_high_po, 0.35 x 61.3 um, in parallel (mult), with its own switch of 2.5 um of width per unit.
One strip width for every bit keeps the binary weights at every corner: the kit's width bias moves
with process, and trimmed wider strips that matched at tt were up to 3.2 % off their weight at ff_cold.
The switch keeps Ron near 0.9 % of its leg at tt and 1.2 % at ss_hot. It sits at the amplifier-input end,
where the node stays near vcm. The code tool uses each bit as measured by csb_legs at tt.} 0 -920 0 0 0.3 0.3 {}

C {devices/iopin.sym} -400 -560 0 0 {name=p1 lab=out}
C {devices/iopin.sym} -400 -530 0 0 {name=p2 lab=in0}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=in2}
C {devices/iopin.sym} -400 -470 0 0 {name=p4 lab=in3}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=in5}
C {devices/iopin.sym} -400 -410 0 0 {name=p6 lab=in6}
C {devices/ipin.sym} -400 -380 0 0 {name=p7 lab=code0}
C {devices/ipin.sym} -400 -350 0 0 {name=p8 lab=code1}
C {devices/ipin.sym} -400 -320 0 0 {name=p9 lab=code2}
C {devices/ipin.sym} -400 -290 0 0 {name=p10 lab=code3}
C {devices/ipin.sym} -400 -260 0 0 {name=p11 lab=code4}
C {devices/ipin.sym} -400 -230 0 0 {name=p12 lab=code5}
C {devices/ipin.sym} -400 -200 0 0 {name=p13 lab=code6}
C {devices/ipin.sym} -400 -170 0 0 {name=p14 lab=code7}
C {devices/ipin.sym} -400 -140 0 0 {name=p15 lab=code8}
C {devices/ipin.sym} -400 -110 0 0 {name=p16 lab=code9}
C {devices/ipin.sym} -400 -80 0 0 {name=p17 lab=code10}
C {devices/ipin.sym} -400 -50 0 0 {name=p18 lab=code11}
C {devices/ipin.sym} -400 -20 0 0 {name=p19 lab=code12}
C {devices/ipin.sym} -400 10 0 0 {name=p20 lab=code13}
C {devices/ipin.sym} -400 30 0 0 {name=p23 lab=code14}
C {devices/iopin.sym} -400 50 0 0 {name=p21 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p22 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=R0
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l3 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l4 sig_type=std_logic lab=leg0_b0}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l5 sig_type=std_logic lab=vss}
T {1 unit, 62.5k} 10 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -260 0 0 {name=M0
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -290 0 1 {name=l6 sig_type=std_logic lab=leg0_b0}
C {devices/lab_pin.sym} -40 -260 0 0 {name=l7 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l8 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 0 -260 0 1 {name=l9 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 10 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 200 -400 0 0 {name=R1
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 -370 0 1 {name=l11 sig_type=std_logic lab=leg0_b1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l12 sig_type=std_logic lab=vss}
T {2 unit strips, 31.3k} 210 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -260 0 0 {name=M1
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -290 0 1 {name=l13 sig_type=std_logic lab=leg0_b1}
C {devices/lab_pin.sym} 160 -260 0 0 {name=l14 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l15 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 200 -260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 210 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R2
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 -370 0 1 {name=l18 sig_type=std_logic lab=leg0_b2}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l19 sig_type=std_logic lab=vss}
T {4 unit strips, 15.6k} 410 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -260 0 0 {name=M2
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -290 0 1 {name=l20 sig_type=std_logic lab=leg0_b2}
C {devices/lab_pin.sym} 360 -260 0 0 {name=l21 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 400 -230 0 1 {name=l22 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 400 -260 0 1 {name=l23 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 410 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=R3
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l24 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l25 sig_type=std_logic lab=leg0_b3}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l26 sig_type=std_logic lab=vss}
T {8 unit strips, 7.81k} 610 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -260 0 0 {name=M3
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l27 sig_type=std_logic lab=leg0_b3}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l28 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l29 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 610 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=R4
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=16}
C {devices/lab_pin.sym} 800 -430 0 0 {name=l31 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l32 sig_type=std_logic lab=leg0_b4}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l33 sig_type=std_logic lab=vss}
T {16 unit strips, 3.91k} 810 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -260 0 0 {name=M4
W=40
L=0.15
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -290 0 1 {name=l34 sig_type=std_logic lab=leg0_b4}
C {devices/lab_pin.sym} 760 -260 0 0 {name=l35 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 800 -230 0 1 {name=l36 sig_type=std_logic lab=in0}
C {devices/lab_pin.sym} 800 -260 0 1 {name=l37 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 810 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=R5
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l38 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l39 sig_type=std_logic lab=leg3_b5}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {1 unit, 62.5k} 1010 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -260 0 0 {name=M5
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -290 0 1 {name=l41 sig_type=std_logic lab=leg3_b5}
C {devices/lab_pin.sym} 960 -260 0 0 {name=l42 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l43 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 1000 -260 0 1 {name=l44 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 1010 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 -400 0 0 {name=R6
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=l46 sig_type=std_logic lab=leg3_b6}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l47 sig_type=std_logic lab=vss}
T {2 unit strips, 31.3k} 1210 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -260 0 0 {name=M6
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -290 0 1 {name=l48 sig_type=std_logic lab=leg3_b6}
C {devices/lab_pin.sym} 1160 -260 0 0 {name=l49 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 1200 -230 0 1 {name=l50 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 1200 -260 0 1 {name=l51 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 1210 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1400 -400 0 0 {name=R7
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 1400 -430 0 0 {name=l52 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l53 sig_type=std_logic lab=leg3_b7}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l54 sig_type=std_logic lab=vss}
T {4 unit strips, 15.6k} 1410 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -260 0 0 {name=M7
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -290 0 1 {name=l55 sig_type=std_logic lab=leg3_b7}
C {devices/lab_pin.sym} 1360 -260 0 0 {name=l56 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 1400 -230 0 1 {name=l57 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 1400 -260 0 1 {name=l58 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 1410 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1600 -400 0 0 {name=R8
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 1600 -430 0 0 {name=l59 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 -370 0 1 {name=l60 sig_type=std_logic lab=leg3_b8}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l61 sig_type=std_logic lab=vss}
T {8 unit strips, 7.81k} 1610 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -260 0 0 {name=M8
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -290 0 1 {name=l62 sig_type=std_logic lab=leg3_b8}
C {devices/lab_pin.sym} 1560 -260 0 0 {name=l63 sig_type=std_logic lab=code8}
C {devices/lab_pin.sym} 1600 -230 0 1 {name=l64 sig_type=std_logic lab=in3}
C {devices/lab_pin.sym} 1600 -260 0 1 {name=l65 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 1610 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1800 -400 0 0 {name=R9
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1800 -430 0 0 {name=l66 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1800 -370 0 1 {name=l67 sig_type=std_logic lab=leg5_b5}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {1 unit, 62.5k} 1810 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -260 0 0 {name=M9
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -290 0 1 {name=l69 sig_type=std_logic lab=leg5_b5}
C {devices/lab_pin.sym} 1760 -260 0 0 {name=l70 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 1800 -230 0 1 {name=l71 sig_type=std_logic lab=in5}
C {devices/lab_pin.sym} 1800 -260 0 1 {name=l72 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 1810 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2000 -400 0 0 {name=R10
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 2000 -430 0 0 {name=l73 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2000 -370 0 1 {name=l74 sig_type=std_logic lab=leg5_b6}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l75 sig_type=std_logic lab=vss}
T {2 unit strips, 31.3k} 2010 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -260 0 0 {name=M10
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -290 0 1 {name=l76 sig_type=std_logic lab=leg5_b6}
C {devices/lab_pin.sym} 1960 -260 0 0 {name=l77 sig_type=std_logic lab=code6}
C {devices/lab_pin.sym} 2000 -230 0 1 {name=l78 sig_type=std_logic lab=in5}
C {devices/lab_pin.sym} 2000 -260 0 1 {name=l79 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 2010 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2200 -400 0 0 {name=R11
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 2200 -430 0 0 {name=l80 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2200 -370 0 1 {name=l81 sig_type=std_logic lab=leg5_b7}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l82 sig_type=std_logic lab=vss}
T {4 unit strips, 15.6k} 2210 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -260 0 0 {name=M11
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2200 -290 0 1 {name=l83 sig_type=std_logic lab=leg5_b7}
C {devices/lab_pin.sym} 2160 -260 0 0 {name=l84 sig_type=std_logic lab=code7}
C {devices/lab_pin.sym} 2200 -230 0 1 {name=l85 sig_type=std_logic lab=in5}
C {devices/lab_pin.sym} 2200 -260 0 1 {name=l86 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 2210 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2400 -400 0 0 {name=R12
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 2400 -430 0 0 {name=l87 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2400 -370 0 1 {name=l88 sig_type=std_logic lab=leg5_b8}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l89 sig_type=std_logic lab=vss}
T {8 unit strips, 7.81k} 2410 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -260 0 0 {name=M12
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2400 -290 0 1 {name=l90 sig_type=std_logic lab=leg5_b8}
C {devices/lab_pin.sym} 2360 -260 0 0 {name=l91 sig_type=std_logic lab=code8}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l92 sig_type=std_logic lab=in5}
C {devices/lab_pin.sym} 2400 -260 0 1 {name=l93 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 2410 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2600 -400 0 0 {name=R13
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2600 -430 0 0 {name=l94 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2600 -370 0 1 {name=l95 sig_type=std_logic lab=leg2_b9}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l96 sig_type=std_logic lab=vss}
T {1 unit, 62.5k} 2610 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -260 0 0 {name=M13
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -290 0 1 {name=l97 sig_type=std_logic lab=leg2_b9}
C {devices/lab_pin.sym} 2560 -260 0 0 {name=l98 sig_type=std_logic lab=code9}
C {devices/lab_pin.sym} 2600 -230 0 1 {name=l99 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 2600 -260 0 1 {name=l100 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 2610 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2800 -400 0 0 {name=R14
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 2800 -430 0 0 {name=l101 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2800 -370 0 1 {name=l102 sig_type=std_logic lab=leg2_b10}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l103 sig_type=std_logic lab=vss}
T {2 unit strips, 31.3k} 2810 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2780 -260 0 0 {name=M14
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2800 -290 0 1 {name=l104 sig_type=std_logic lab=leg2_b10}
C {devices/lab_pin.sym} 2760 -260 0 0 {name=l105 sig_type=std_logic lab=code10}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l106 sig_type=std_logic lab=in2}
C {devices/lab_pin.sym} 2800 -260 0 1 {name=l107 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 2810 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 3000 -400 0 0 {name=R15
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3000 -430 0 0 {name=l108 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3000 -370 0 1 {name=l109 sig_type=std_logic lab=leg6_b11}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l110 sig_type=std_logic lab=vss}
T {1 unit, 62.5k} 3010 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -260 0 0 {name=M15
W=2.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3000 -290 0 1 {name=l111 sig_type=std_logic lab=leg6_b11}
C {devices/lab_pin.sym} 2960 -260 0 0 {name=l112 sig_type=std_logic lab=code11}
C {devices/lab_pin.sym} 3000 -230 0 1 {name=l113 sig_type=std_logic lab=in6}
C {devices/lab_pin.sym} 3000 -260 0 1 {name=l114 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 3010 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 3200 -400 0 0 {name=R16
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=2}
C {devices/lab_pin.sym} 3200 -430 0 0 {name=l115 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3200 -370 0 1 {name=l116 sig_type=std_logic lab=leg6_b12}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l117 sig_type=std_logic lab=vss}
T {2 unit strips, 31.3k} 3210 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3180 -260 0 0 {name=M16
W=5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 -290 0 1 {name=l118 sig_type=std_logic lab=leg6_b12}
C {devices/lab_pin.sym} 3160 -260 0 0 {name=l119 sig_type=std_logic lab=code12}
C {devices/lab_pin.sym} 3200 -230 0 1 {name=l120 sig_type=std_logic lab=in6}
C {devices/lab_pin.sym} 3200 -260 0 1 {name=l121 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 3210 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 3400 -400 0 0 {name=R17
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=4}
C {devices/lab_pin.sym} 3400 -430 0 0 {name=l122 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3400 -370 0 1 {name=l123 sig_type=std_logic lab=leg6_b13}
C {devices/lab_pin.sym} 3380 -400 0 0 {name=l124 sig_type=std_logic lab=vss}
T {4 unit strips, 15.6k} 3410 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -260 0 0 {name=M17
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3400 -290 0 1 {name=l125 sig_type=std_logic lab=leg6_b13}
C {devices/lab_pin.sym} 3360 -260 0 0 {name=l126 sig_type=std_logic lab=code13}
C {devices/lab_pin.sym} 3400 -230 0 1 {name=l127 sig_type=std_logic lab=in6}
C {devices/lab_pin.sym} 3400 -260 0 1 {name=l128 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 3410 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 -400 0 0 {name=R18
W=0.35
L=61.3
model=res_high_po
spiceprefix=X
mult=8}
C {devices/lab_pin.sym} 3600 -430 0 0 {name=l129 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 3600 -370 0 1 {name=l130 sig_type=std_logic lab=leg6_b14}
C {devices/lab_pin.sym} 3580 -400 0 0 {name=l131 sig_type=std_logic lab=vss}
T {8 unit strips, 7.81k} 3610 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3580 -260 0 0 {name=M18
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 -290 0 1 {name=l132 sig_type=std_logic lab=leg6_b14}
C {devices/lab_pin.sym} 3560 -260 0 0 {name=l133 sig_type=std_logic lab=code14}
C {devices/lab_pin.sym} 3600 -230 0 1 {name=l134 sig_type=std_logic lab=in6}
C {devices/lab_pin.sym} 3600 -260 0 1 {name=l135 sig_type=std_logic lab=vss}
T {Ron 0.9 % of leg} 3610 -200 0 0 0.2 0.2 {}
