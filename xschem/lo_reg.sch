v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CLOCKED INPUT} 60 -500 0 0 0.3 0.3 {}
T {Transparent while clk is low. held_b = not ((d or start) and kill_a and kill_b).} 60 -470 0 0 0.2 0.2 {}
T {The clk device is placed next to held_b. A late
falling d then only shares charge inside the stack.} 200 -270 0 0 0.15 0.15 {}
T {KILL} 340 -500 0 0 0.3 0.3 {}
T {kill_a and kill_b take empty of the registers one and
three stages ahead, which hold while this one samples.
A low input blocks the pull-down and pulls held_b up,
so a pulse with another two or four stages ahead is
not taken. Both act only while clk is low, so a held
state and its output pulse are never cut short.} 340 -470 0 0 0.2 0.2 {}
T {OUTPUT GATE} 600 -500 0 0 0.3 0.3 {}
T {q = held and clk. empty = not held.} 600 -470 0 0 0.2 0.2 {}
T {1/0.15, stack not timing critical} 150 -410 0 0 0.15 0.15 {}
T {1/0.15} 150 -350 0 0 0.15 0.15 {}
T {1/0.15} 150 -290 0 0 0.15 0.15 {}
T {1/0.15, sampling within the
half period at ss_hot, 880 MHz} 150 -230 0 0 0.15 0.15 {}
T {0.5/0.15} 150 -170 0 0 0.15 0.15 {}
T {0.5/0.15} 270 -170 0 0 0.15 0.15 {}
T {0.5/0.15, only charges held_b} 390 -350 0 0 0.15 0.15 {}
T {2/0.15 each, in series with d;
wide to keep the sampling fast} 150 -90 0 0 0.15 0.15 {}
T {0.5/0.15} 510 -350 0 0 0.15 0.15 {}
T {1.2/0.15, held rises within
the half period at ss_hot} 650 -350 0 0 0.15 0.15 {}
T {minimum} 650 -230 0 0 0.15 0.15 {}
T {3.75/0.15, fast qb rise ends the
pulse early, sets the gate gap} 850 -350 0 0 0.15 0.15 {}
T {2.5/0.15} 970 -350 0 0 0.15 0.15 {}
T {2.4/0.15 series pair, sets
the gate gap with M11} 850 -230 0 0 0.15 0.15 {}
T {2.4/0.15} 850 -170 0 0 0.15 0.15 {}
T {1.83/0.15, rise within
250 ps at ss_cold} 1150 -350 0 0 0.15 0.15 {}
T {1.42/0.15, sized with M15
for the gate gap} 1150 -230 0 0 0.15 0.15 {}
T {0.42/0.15 pair, minimum load on held;
drives two kill pairs} 1350 -350 0 0 0.15 0.15 {}
C {devices/ipin.sym} -100 -460 0 0 {name=p1 lab=d}
C {devices/opin.sym} -60 -440 0 0 {name=p2 lab=q}
C {devices/opin.sym} -60 -420 0 0 {name=p3 lab=qb}
C {devices/opin.sym} -60 -400 0 0 {name=p11 lab=empty}
C {devices/ipin.sym} -100 -380 0 0 {name=p4 lab=clk}
C {devices/ipin.sym} -100 -360 0 0 {name=p5 lab=clkb}
C {devices/ipin.sym} -100 -340 0 0 {name=p6 lab=kill_a}
C {devices/ipin.sym} -100 -320 0 0 {name=p7 lab=kill_b}
C {devices/ipin.sym} -100 -300 0 0 {name=p8 lab=start}
C {devices/iopin.sym} -80 -280 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -80 -260 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -430 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l4 sig_type=std_logic lab=stack_p1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -340 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -340 0 0 {name=l5 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l7 sig_type=std_logic lab=stack_p2}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M3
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
C {devices/lab_pin.sym} 80 -280 0 0 {name=l8 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l10 sig_type=std_logic lab=held_b}
C {sky130_fd_pr/nfet_01v8.sym} 100 -220 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l13 sig_type=std_logic lab=stack_n}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=M5
W=0.5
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
C {devices/lab_pin.sym} 80 -160 0 0 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l16 sig_type=std_logic lab=stack_k}
C {sky130_fd_pr/nfet_01v8.sym} 220 -160 0 0 {name=M6
W=0.5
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
C {devices/lab_pin.sym} 240 -190 0 1 {name=l17 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 200 -160 0 0 {name=l18 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 240 -160 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 240 -130 0 1 {name=l20 sig_type=std_logic lab=stack_k}
C {sky130_fd_pr/pfet_01v8.sym} 340 -340 0 0 {name=M7
W=0.5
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
C {devices/lab_pin.sym} 360 -370 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l22 sig_type=std_logic lab=kill_a}
C {devices/lab_pin.sym} 360 -340 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -310 0 1 {name=l24 sig_type=std_logic lab=stack_p2}
C {sky130_fd_pr/pfet_01v8.sym} 460 -340 0 0 {name=M8
W=0.5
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
C {devices/lab_pin.sym} 480 -370 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 -340 0 0 {name=l26 sig_type=std_logic lab=kill_b}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l28 sig_type=std_logic lab=stack_p2}
C {sky130_fd_pr/pfet_01v8.sym} 600 -340 0 0 {name=M9
W=1.2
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
C {devices/lab_pin.sym} 620 -370 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l30 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 620 -340 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l32 sig_type=std_logic lab=held}
C {sky130_fd_pr/nfet_01v8.sym} 600 -220 0 0 {name=M10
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
C {devices/lab_pin.sym} 620 -250 0 1 {name=l33 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l34 sig_type=std_logic lab=held_b}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -340 0 0 {name=M11
W=3.75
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
C {devices/lab_pin.sym} 820 -370 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -340 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -340 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -310 0 1 {name=l40 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 920 -340 0 0 {name=M12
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -370 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -340 0 0 {name=l42 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 940 -340 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -310 0 1 {name=l44 sig_type=std_logic lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 800 -220 0 0 {name=M13
W=2.4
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
C {devices/lab_pin.sym} 820 -250 0 1 {name=l45 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 780 -220 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -190 0 1 {name=l48 sig_type=std_logic lab=gate_n}
C {sky130_fd_pr/nfet_01v8.sym} 800 -160 0 0 {name=M14
W=2.4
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
C {devices/lab_pin.sym} 780 -160 0 0 {name=l49 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 820 -160 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -340 0 0 {name=M15
W=1.83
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
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -340 0 0 {name=l53 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 -340 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -310 0 1 {name=l55 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -220 0 0 {name=M16
W=1.42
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
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l56 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=l57 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -190 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=M17
W=2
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
C {devices/lab_pin.sym} 120 -110 0 1 {name=l60 sig_type=std_logic lab=stack_k}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l61 sig_type=std_logic lab=kill_a}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l63 sig_type=std_logic lab=stack_k2}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M18
W=2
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
C {devices/lab_pin.sym} 120 -30 0 1 {name=l64 sig_type=std_logic lab=stack_k2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l65 sig_type=std_logic lab=kill_b}
C {devices/lab_pin.sym} 120 0 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 30 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -340 0 0 {name=M19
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -340 0 0 {name=l69 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1320 -340 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -310 0 1 {name=l71 sig_type=std_logic lab=empty}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -220 0 0 {name=M20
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
C {devices/lab_pin.sym} 1320 -250 0 1 {name=l72 sig_type=std_logic lab=empty}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l73 sig_type=std_logic lab=held}
C {devices/lab_pin.sym} 1320 -220 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -190 0 1 {name=l75 sig_type=std_logic lab=vss}
