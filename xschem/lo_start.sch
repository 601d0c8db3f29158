v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {EIGHT-INPUT NOR} 60 -760 0 0 0.3 0.3 {}
T {start is high only while every ring output is low.
The eight series PMOS make a slow pull-up. In the short
gaps between adjacent pulses start rose to 0.33 V at tt.} 60 -730 0 0 0.2 0.2 {}
T {1/0.15 each, slow on purpose} 150 -650 0 0 0.15 0.15 {}
T {0.42/0.15 each, minimum load on lo} 370 -290 0 0 0.15 0.15 {}
C {devices/ipin.sym} -100 -660 0 0 {name=p1 lab=lo0}
C {devices/ipin.sym} -100 -640 0 0 {name=p2 lab=lo1}
C {devices/ipin.sym} -100 -620 0 0 {name=p3 lab=lo2}
C {devices/ipin.sym} -100 -600 0 0 {name=p4 lab=lo3}
C {devices/ipin.sym} -100 -580 0 0 {name=p5 lab=lo4}
C {devices/ipin.sym} -100 -560 0 0 {name=p6 lab=lo5}
C {devices/ipin.sym} -100 -540 0 0 {name=p7 lab=lo6}
C {devices/ipin.sym} -100 -520 0 0 {name=p8 lab=lo7}
C {devices/opin.sym} -60 -500 0 0 {name=p9 lab=start}
C {devices/iopin.sym} -80 -480 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -80 -460 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -640 0 0 {name=M1
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l2 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 120 -640 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -610 0 1 {name=l4 sig_type=std_logic lab=stack1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -580 0 0 {name=M2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -580 0 0 {name=l5 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 120 -580 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l7 sig_type=std_logic lab=stack2}
C {sky130_fd_pr/pfet_01v8.sym} 100 -520 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -520 0 0 {name=l8 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 120 -520 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -490 0 1 {name=l10 sig_type=std_logic lab=stack3}
C {sky130_fd_pr/pfet_01v8.sym} 100 -460 0 0 {name=M4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l11 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 120 -460 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l13 sig_type=std_logic lab=stack4}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l14 sig_type=std_logic lab=lo4}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l16 sig_type=std_logic lab=stack5}
C {sky130_fd_pr/pfet_01v8.sym} 100 -340 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l17 sig_type=std_logic lab=lo5}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l19 sig_type=std_logic lab=stack6}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M7
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l20 sig_type=std_logic lab=lo6}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l22 sig_type=std_logic lab=stack7}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=M8
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l23 sig_type=std_logic lab=lo7}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l25 sig_type=std_logic lab=start}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M9
W=0.42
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
C {devices/lab_pin.sym} 320 -190 0 1 {name=l26 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l27 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 -160 0 0 {name=M10
W=0.42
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
C {devices/lab_pin.sym} 440 -190 0 1 {name=l30 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 400 -160 0 0 {name=l31 sig_type=std_logic lab=lo1}
C {devices/lab_pin.sym} 440 -160 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 -130 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 540 -160 0 0 {name=M11
W=0.42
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
C {devices/lab_pin.sym} 560 -190 0 1 {name=l34 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l35 sig_type=std_logic lab=lo2}
C {devices/lab_pin.sym} 560 -160 0 1 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -130 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 -160 0 0 {name=M12
W=0.42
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
C {devices/lab_pin.sym} 680 -190 0 1 {name=l38 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 640 -160 0 0 {name=l39 sig_type=std_logic lab=lo3}
C {devices/lab_pin.sym} 680 -160 0 1 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -130 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 -160 0 0 {name=M13
W=0.42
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
C {devices/lab_pin.sym} 800 -190 0 1 {name=l42 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 760 -160 0 0 {name=l43 sig_type=std_logic lab=lo4}
C {devices/lab_pin.sym} 800 -160 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -130 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -160 0 0 {name=M14
W=0.42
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
C {devices/lab_pin.sym} 920 -190 0 1 {name=l46 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 880 -160 0 0 {name=l47 sig_type=std_logic lab=lo5}
C {devices/lab_pin.sym} 920 -160 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -160 0 0 {name=M15
W=0.42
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
C {devices/lab_pin.sym} 1040 -190 0 1 {name=l50 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1000 -160 0 0 {name=l51 sig_type=std_logic lab=lo6}
C {devices/lab_pin.sym} 1040 -160 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 -130 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -160 0 0 {name=M16
W=0.42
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
C {devices/lab_pin.sym} 1160 -190 0 1 {name=l54 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l55 sig_type=std_logic lab=lo7}
C {devices/lab_pin.sym} 1160 -160 0 1 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l57 sig_type=std_logic lab=vss}
