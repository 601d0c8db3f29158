v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INVERTER PATH} 60 -560 0 0 0.3 0.3 {}
T {BUFFER PATH} 60 -240 0 0 0.3 0.3 {}
T {CROSS-COUPLED RESISTORS} 760 -560 0 0 0.3 0.3 {}
T {Each output pulls the input of the other path's last inverter.
The loop holds clk_p and clk_n complementary, and the path that
switches first waits for the other. Stronger coupling (shorter
resistors or weaker drivers) latched at ss_cold in simulation.} 760 -530 0 0 0.2 0.2 {}
T {Every PMOS is pfet_01v8_lvt. With pfet_01v8 the skew moved
by about 25 ps between tt and ss_cold.} 60 -620 0 0 0.2 0.2 {}
T {0.5/0.15, light load on clk_in} 150 -470 0 0 0.15 0.15 {}
T {2.5/0.35, sets duty} 150 -410 0 0 0.15 0.15 {}
T {0.8/0.15} 350 -470 0 0 0.15 0.15 {}
T {2/0.35, same as buf1 driver} 350 -410 0 0 0.15 0.15 {}
T {2/0.15, drives eight registers} 550 -470 0 0 0.15 0.15 {}
T {3.75/0.35, matched to clk_p side} 550 -410 0 0 0.15 0.15 {}
T {0.8/0.15} 150 -150 0 0 0.15 0.15 {}
T {2/0.35} 150 -90 0 0 0.15 0.15 {}
T {2/0.15} 550 -150 0 0 0.15 0.15 {}
T {3.75/0.35} 550 -90 0 0 0.15 0.15 {}
T {0.35/2, about 2 kOhm} 810 -410 0 0 0.15 0.15 {}
T {0.35/2} 1010 -410 0 0 0.15 0.15 {}
C {devices/ipin.sym} -100 -500 0 0 {name=p1 lab=clk_in}
C {devices/opin.sym} -60 -480 0 0 {name=p2 lab=clk_p}
C {devices/opin.sym} -60 -460 0 0 {name=p3 lab=clk_n}
C {devices/iopin.sym} -80 -440 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -80 -420 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -480 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -510 0 1 {name=l1 sig_type=std_logic lab=inv1}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l2 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=M2
W=2.5
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l6 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l8 sig_type=std_logic lab=inv1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=M3
W=0.8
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
C {devices/lab_pin.sym} 320 -510 0 1 {name=l9 sig_type=std_logic lab=inv2}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l10 sig_type=std_logic lab=inv1}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M4
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l14 sig_type=std_logic lab=inv1}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l16 sig_type=std_logic lab=inv2}
C {sky130_fd_pr/nfet_01v8.sym} 500 -480 0 0 {name=M5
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
C {devices/lab_pin.sym} 520 -510 0 1 {name=l17 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 480 -480 0 0 {name=l18 sig_type=std_logic lab=inv2}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -400 0 0 {name=M6
W=3.75
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l22 sig_type=std_logic lab=inv2}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l24 sig_type=std_logic lab=clk_n}
C {sky130_fd_pr/nfet_01v8.sym} 100 -160 0 0 {name=M7
W=0.8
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
C {devices/lab_pin.sym} 120 -190 0 1 {name=l25 sig_type=std_logic lab=buf1}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l26 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -80 0 0 {name=M8
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -110 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -80 0 0 {name=l30 sig_type=std_logic lab=clk_in}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -50 0 1 {name=l32 sig_type=std_logic lab=buf1}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=M9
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
C {devices/lab_pin.sym} 520 -190 0 1 {name=l33 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l34 sig_type=std_logic lab=buf1}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -80 0 0 {name=M10
W=3.75
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l38 sig_type=std_logic lab=buf1}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l40 sig_type=std_logic lab=clk_p}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=R1
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l41 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l42 sig_type=std_logic lab=inv2}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -400 0 0 {name=R2
W=0.35
L=2
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l44 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l45 sig_type=std_logic lab=buf1}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l46 sig_type=std_logic lab=vss}
