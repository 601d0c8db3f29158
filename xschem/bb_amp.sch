v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=cm_out}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=cm_in}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vss}
T {BIAS REFERENCE  20 uA leaves through ibias. Every PMOS mirror is W=24 L=0.5 per 20 uA with 75 mV of res_high_po degeneration, so ratios hold to the resistors. The wide unit keeps Vdsat of the top sources near 0.16 V at ff, 85 C, 1.62 V, where their drains sit lowest. MTAIL and MNREFP are trimmed in W to hold their currents against the unit's drift} 0 30 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MREF L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 120 0 1 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 90 0 0 {name=l3 sig_type=std_logic lab=ref_s}
C {devices/lab_pin.sym} 20 120 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 380 120 0 0 {name=RREF W=0.92 L=9.69 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 90 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 150 0 0 {name=l6 sig_type=std_logic lab=ref_s}
C {devices/lab_pin.sym} 360 120 0 1 {name=l7 sig_type=std_logic lab=vss}
T {INPUT PAIR  W=2400 L=0.5 at 0.6 mA runs near weak inversion for gm 8.6 mS at ss_hot, against 6.5 mS at W=800, which lowers every noise current referred through it. L=0.5 keeps ro high at the folding node. Tail 1.2 mA. Bodies at vdd: the body effect lifts the tail, so the pair keeps its drain-source voltage above the folding node at ff, 85 C, 1.62 V} 0 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 380 0 0 {name=MTAIL L=0.5 W=1350 nf=140 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l8 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 380 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 350 0 0 {name=l10 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 20 380 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 380 380 0 0 {name=RTAIL W=9.04 L=0.6 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 350 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 410 0 0 {name=l13 sig_type=std_logic lab=tail_s}
C {devices/lab_pin.sym} 360 380 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 380 0 0 {name=MINP L=0.5 W=2400 nf=240 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 410 0 0 {name=l15 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 740 380 0 1 {name=l16 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 780 350 0 0 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 380 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 380 0 0 {name=MINN L=0.5 W=2400 nf=240 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 410 0 0 {name=l19 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l20 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1160 350 0 0 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1160 380 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {FOLDING SINKS  W=1200 L=1 for Vdsat near 0.10 V at ff, 85 C, 1.62 V. The gate area is that of 600/2, so flicker noise and the load on cm_in stay as they were. 0.18 V of res_high_po degeneration at tt cuts their thermal and flicker noise. cm_in drives the whole sink current} 0 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MSINKP L=1 W=1200 nf=120 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l23 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} -20 640 0 1 {name=l24 sig_type=std_logic lab=cm_in}
C {devices/lab_pin.sym} 20 670 0 0 {name=l25 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 20 640 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 380 640 0 0 {name=MSINKN L=1 W=1200 nf=120 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 400 610 0 0 {name=l27 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 360 640 0 1 {name=l28 sig_type=std_logic lab=cm_in}
C {devices/lab_pin.sym} 400 670 0 0 {name=l29 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 400 640 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 760 640 0 0 {name=RSINKP W=5.73 L=3.2 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 760 610 0 0 {name=l31 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 760 670 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 640 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 640 0 0 {name=RSINKN W=5.73 L=3.2 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1140 610 0 0 {name=l34 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 1140 670 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 640 0 1 {name=l36 sig_type=std_logic lab=vss}
T {CASCODES AND TOP SOURCES  lvt cascodes W=120 run in weak inversion for gm near 2.5 mS. L=0.25 for Vdsat near 80 mV at ff, 85 C, 1.62 V. Their lower ro does not matter, because the shunt feedback holds gate_np at low impedance. Top sources 190 uA from the wide PMOS unit} 0 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=MCASP L=0.25 W=120 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l37 sig_type=std_logic lab=gate_np}
C {devices/lab_pin.sym} -20 900 0 1 {name=l38 sig_type=std_logic lab=casc_bias}
C {devices/lab_pin.sym} 20 930 0 0 {name=l39 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 900 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 900 0 0 {name=MCASN L=0.25 W=120 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 870 0 0 {name=l41 sig_type=std_logic lab=gate_nn}
C {devices/lab_pin.sym} 360 900 0 1 {name=l42 sig_type=std_logic lab=casc_bias}
C {devices/lab_pin.sym} 400 930 0 0 {name=l43 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 400 900 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 900 0 0 {name=MTOPP L=0.5 W=232 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 930 0 0 {name=l45 sig_type=std_logic lab=gate_pp}
C {devices/lab_pin.sym} 740 900 0 1 {name=l46 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 780 870 0 0 {name=l47 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 780 900 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 900 0 0 {name=MTOPN L=0.5 W=232 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 930 0 0 {name=l49 sig_type=std_logic lab=gate_pn}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l50 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1160 870 0 0 {name=l51 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1160 900 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1520 900 0 0 {name=RTOPP W=3.8 L=3.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l54 sig_type=std_logic lab=top_p}
C {devices/lab_pin.sym} 1500 900 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 900 0 0 {name=RTOPN W=3.8 L=3.3 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l57 sig_type=std_logic lab=top_n}
C {devices/lab_pin.sym} 1880 900 0 1 {name=l58 sig_type=std_logic lab=vss}
T {CLASS AB CONTROL  floating pair between the two output gates, about 100 uA each, sized as the replicas below times five. Wide (Vdsat near 70 mV at ss_cold) because only 0.19 V lies between the output gates there} 0 1070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1160 0 0 {name=MABPP L=0.35 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l59 sig_type=std_logic lab=gate_np}
C {devices/lab_pin.sym} -20 1160 0 1 {name=l60 sig_type=std_logic lab=ab_p_bias}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l61 sig_type=std_logic lab=gate_pp}
C {devices/lab_pin.sym} 20 1160 0 0 {name=l62 sig_type=std_logic lab=gate_pp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 1160 0 0 {name=MABNP L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 1130 0 0 {name=l63 sig_type=std_logic lab=gate_pp}
C {devices/lab_pin.sym} 360 1160 0 1 {name=l64 sig_type=std_logic lab=ab_n_bias}
C {devices/lab_pin.sym} 400 1190 0 0 {name=l65 sig_type=std_logic lab=gate_np}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 1160 0 0 {name=MABPN L=0.35 W=200 nf=20 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1190 0 0 {name=l67 sig_type=std_logic lab=gate_nn}
C {devices/lab_pin.sym} 740 1160 0 1 {name=l68 sig_type=std_logic lab=ab_p_bias}
C {devices/lab_pin.sym} 780 1130 0 0 {name=l69 sig_type=std_logic lab=gate_pn}
C {devices/lab_pin.sym} 780 1160 0 0 {name=l70 sig_type=std_logic lab=gate_pn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 1160 0 0 {name=MABNN L=0.5 W=80 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1130 0 0 {name=l71 sig_type=std_logic lab=gate_pn}
C {devices/lab_pin.sym} 1120 1160 0 1 {name=l72 sig_type=std_logic lab=ab_n_bias}
C {devices/lab_pin.sym} 1160 1190 0 0 {name=l73 sig_type=std_logic lab=gate_nn}
C {devices/lab_pin.sym} 1160 1160 0 0 {name=l74 sig_type=std_logic lab=vss}
T {OUTPUT STAGE  0.4 mA each device. Vgs of the output NMOS is the room of the sink stack, Vsg of the output PMOS that of the top source, and what is left of vdd lies across the floating pair. A narrow output PMOS (126/0.42) runs in strong inversion at ff, 85 C, 1.62 V, which raises its Vsg there more than at ss_cold and gives the top source its room. The output NMOS at 48/0.25 gives the floating pair its room at ss_cold} 0 1330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1420 0 0 {name=MOUTNP L=0.25 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l75 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 1420 0 1 {name=l76 sig_type=std_logic lab=gate_np}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 1420 0 0 {name=MOUTPP L=0.42 W=126 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 1450 0 0 {name=l79 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 360 1420 0 1 {name=l80 sig_type=std_logic lab=gate_pp}
C {devices/lab_pin.sym} 400 1390 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 1420 0 0 {name=MOUTNN L=0.25 W=48 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1390 0 0 {name=l83 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 740 1420 0 1 {name=l84 sig_type=std_logic lab=gate_nn}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 1420 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 1420 0 0 {name=MOUTPN L=0.42 W=126 nf=14 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 1450 0 0 {name=l87 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1120 1420 0 1 {name=l88 sig_type=std_logic lab=gate_pn}
C {devices/lab_pin.sym} 1160 1390 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 1420 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {SHUNT FEEDBACK  3.5 kOhm from each output to its NMOS gate sets A near gm times R and an output resistance near 1/gm of the output pair, so the gain hardly depends on the network load. Length set for A of 26.9 at tt with the wide input pair} 0 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1680 0 0 {name=RFBP W=1.41 L=14.35 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l91 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l92 sig_type=std_logic lab=gate_np}
C {devices/lab_pin.sym} -20 1680 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 1680 0 0 {name=RFBN W=1.41 L=14.35 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 1650 0 0 {name=l94 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 1710 0 0 {name=l95 sig_type=std_logic lab=gate_nn}
C {devices/lab_pin.sym} 360 1680 0 1 {name=l96 sig_type=std_logic lab=vss}
T {LEAD NETWORK  0.17 pF in series with 20 kOhm from each output to the opposite NMOS output gate. Across the shunt stage the capacitor injects a current that leads the folded signal, which wins back the lag of the folding node under the drawn load (3.38 degrees under the deep load at ss_hot on the drawn amplifier without it). The resistor holds the cross-coupling below the capacitor's reactance above about 50 MHz, because the bare capacitors made the receiver oscillate near 270 MHz at ss_cold. Top plate on the gate} 760 1590 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1680 0 0 {name=CLEADP W=8.6 L=8.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 1650 0 0 {name=l300 sig_type=std_logic lab=gate_np}
C {devices/lab_pin.sym} 760 1710 0 0 {name=l301 sig_type=std_logic lab=lead_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1680 0 0 {name=CLEADN W=8.6 L=8.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1650 0 0 {name=l302 sig_type=std_logic lab=gate_nn}
C {devices/lab_pin.sym} 1140 1710 0 0 {name=l303 sig_type=std_logic lab=lead_n}
C {sky130_fd_pr/res_high_po.sym} 760 1800 0 0 {name=RLEADP W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 760 1770 0 0 {name=l304 sig_type=std_logic lab=lead_p}
C {devices/lab_pin.sym} 760 1830 0 0 {name=l305 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l306 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 1800 0 0 {name=RLEADN W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1140 1770 0 0 {name=l307 sig_type=std_logic lab=lead_n}
C {devices/lab_pin.sym} 1140 1830 0 0 {name=l308 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1120 1800 0 1 {name=l309 sig_type=std_logic lab=vss}
T {CMFB SENSE  74 kOhm per side} 0 1850 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1940 0 0 {name=RSENSEP W=0.69 L=160 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 1910 0 0 {name=l97 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 1970 0 0 {name=l98 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} -20 1940 0 1 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 1940 0 0 {name=RSENSEN W=0.69 L=160 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 1910 0 0 {name=l100 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 1970 0 0 {name=l101 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 360 1940 0 1 {name=l102 sig_type=std_logic lab=vss}
T {CMFB ERROR AMPLIFIER  PMOS followers lift sense and vcm by one Vsg so that an NMOS pair can compare them, and its output can reach the sink gate at about 1 V. Output high turns the sinks on. The pair is lvt so that its tail keeps 0.1 V of headroom at ff, 85 C, 1.62 V. It runs at 3 uA, so that with 20 pF of sink gates the common-mode loop crosses near 5 MHz. At 10 uA the lead network of the drawn amplifier left 49 degrees of common-mode margin at ss_cold} 0 2110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2200 0 0 {name=MFOLS L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l103 sig_type=std_logic lab=cm_sense_up}
C {devices/lab_pin.sym} -20 2200 0 1 {name=l104 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l105 sig_type=std_logic lab=fol_s}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 380 2200 0 0 {name=RFOLS W=0.92 L=9.69 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 2170 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2230 0 0 {name=l108 sig_type=std_logic lab=fol_s}
C {devices/lab_pin.sym} 360 2200 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 2200 0 0 {name=MSHS L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 2230 0 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 2200 0 1 {name=l111 sig_type=std_logic lab=cm_sense}
C {devices/lab_pin.sym} 780 2170 0 0 {name=l112 sig_type=std_logic lab=cm_sense_up}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l113 sig_type=std_logic lab=cm_sense_up}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2200 0 0 {name=MFOLV L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2230 0 0 {name=l114 sig_type=std_logic lab=vcm_up}
C {devices/lab_pin.sym} 1120 2200 0 1 {name=l115 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1160 2170 0 0 {name=l116 sig_type=std_logic lab=fol_v}
C {devices/lab_pin.sym} 1160 2200 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1520 2200 0 0 {name=RFOLV W=0.92 L=9.69 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1520 2170 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 2230 0 0 {name=l119 sig_type=std_logic lab=fol_v}
C {devices/lab_pin.sym} 1500 2200 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 2200 0 0 {name=MSHV L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 2230 0 0 {name=l121 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1880 2200 0 1 {name=l122 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1920 2170 0 0 {name=l123 sig_type=std_logic lab=vcm_up}
C {devices/lab_pin.sym} 1920 2200 0 0 {name=l124 sig_type=std_logic lab=vcm_up}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2460 0 0 {name=MERRS L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l125 sig_type=std_logic lab=cm_out}
C {devices/lab_pin.sym} -20 2460 0 1 {name=l126 sig_type=std_logic lab=cm_sense_up}
C {devices/lab_pin.sym} 20 2490 0 0 {name=l127 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 20 2460 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 2460 0 0 {name=MERRV L=0.5 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l129 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 360 2460 0 1 {name=l130 sig_type=std_logic lab=vcm_up}
C {devices/lab_pin.sym} 400 2490 0 0 {name=l131 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 400 2460 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 2460 0 0 {name=MERRT L=1 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2430 0 0 {name=l133 sig_type=std_logic lab=cm_tail}
C {devices/lab_pin.sym} 740 2460 0 1 {name=l134 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 780 2490 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2460 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2460 0 0 {name=MLOADV L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2490 0 0 {name=l137 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 1120 2460 0 1 {name=l138 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 1160 2430 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 2460 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 2460 0 0 {name=MLOADS L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 2490 0 0 {name=l141 sig_type=std_logic lab=cm_out}
C {devices/lab_pin.sym} 1500 2460 0 1 {name=l142 sig_type=std_logic lab=cm_mirror}
C {devices/lab_pin.sym} 1540 2430 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 2460 0 0 {name=l144 sig_type=std_logic lab=vdd}
T {NMOS REFERENCE AND CASCODE BIAS  RCB replicates the sink degeneration, res_high_po at 35 times RSINK, so its 20 uA drops what a sink drops. MCB is a regular-Vt nfet_01v8 whose Vgs exceeds that of the lvt cascode by about 0.21 V. The folding node then sits 0.21 V above the sink source at every corner, and a resistor spread moves it with the sink. The nbias devices are W=16 L=1 per 20 uA for Vdsat near 80 mV at ss_cold} 0 2630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2720 0 0 {name=MNREFP L=0.5 W=20.3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2750 0 0 {name=l145 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 2720 0 1 {name=l146 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 2690 0 0 {name=l147 sig_type=std_logic lab=nref_s}
C {devices/lab_pin.sym} 20 2720 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 380 2720 0 0 {name=RNREF W=0.92 L=9.69 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 2690 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2750 0 0 {name=l150 sig_type=std_logic lab=nref_s}
C {devices/lab_pin.sym} 360 2720 0 1 {name=l151 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 2720 0 0 {name=MNREF L=1 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2690 0 0 {name=l152 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 740 2720 0 1 {name=l153 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 780 2750 0 0 {name=l154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 2720 0 0 {name=l155 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 2720 0 0 {name=MCBP L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 2750 0 0 {name=l156 sig_type=std_logic lab=casc_bias}
C {devices/lab_pin.sym} 1120 2720 0 1 {name=l157 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1160 2690 0 0 {name=l158 sig_type=std_logic lab=cb_s}
C {devices/lab_pin.sym} 1160 2720 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1520 2720 0 0 {name=RCBS W=0.92 L=9.69 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1520 2690 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 2750 0 0 {name=l161 sig_type=std_logic lab=cb_s}
C {devices/lab_pin.sym} 1500 2720 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2720 0 0 {name=MCB L=0.5 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2690 0 0 {name=l163 sig_type=std_logic lab=casc_bias}
C {devices/lab_pin.sym} 1880 2720 0 1 {name=l164 sig_type=std_logic lab=casc_bias}
C {devices/lab_pin.sym} 1920 2750 0 0 {name=l165 sig_type=std_logic lab=cb_r}
C {devices/lab_pin.sym} 1920 2720 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2980 0 0 {name=RCB W=0.69 L=17.7 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 2950 0 0 {name=l167 sig_type=std_logic lab=cb_r}
C {devices/lab_pin.sym} 0 3010 0 0 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 2980 0 1 {name=l169 sig_type=std_logic lab=vss}
T {AB NMOS BIAS SERVO  a 20 uA replica of the output NMOS (W/L ratio 1/17) and of MABN (1/5) set ab_n_bias through a PMOS follower, because a plain two-Vgs stack leaves no headroom at ss_cold} 0 3150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3240 0 0 {name=MSRVNP L=0.5 W=18.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l170 sig_type=std_logic lab=srv_n}
C {devices/lab_pin.sym} -20 3240 0 1 {name=l171 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 3210 0 0 {name=l172 sig_type=std_logic lab=srv_n_s}
C {devices/lab_pin.sym} 20 3240 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 380 3240 0 0 {name=RSRVN W=0.92 L=9.69 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 3210 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 3270 0 0 {name=l175 sig_type=std_logic lab=srv_n_s}
C {devices/lab_pin.sym} 360 3240 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 3240 0 0 {name=MREPON L=0.25 W=2.88 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 3210 0 0 {name=l177 sig_type=std_logic lab=srv_n}
C {devices/lab_pin.sym} 740 3240 0 1 {name=l178 sig_type=std_logic lab=rep_gate_n}
C {devices/lab_pin.sym} 780 3270 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 3240 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 3240 0 0 {name=MREPABN L=0.5 W=16.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 3210 0 0 {name=l181 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 1120 3240 0 1 {name=l182 sig_type=std_logic lab=ab_n_bias}
C {devices/lab_pin.sym} 1160 3270 0 0 {name=l183 sig_type=std_logic lab=rep_gate_n}
C {devices/lab_pin.sym} 1160 3240 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 3240 0 0 {name=MREPTOP L=0.35 W=10 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 3270 0 0 {name=l185 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 1500 3240 0 1 {name=l186 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 1540 3210 0 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 3240 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3240 0 0 {name=MREPSNK L=1 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3210 0 0 {name=l189 sig_type=std_logic lab=rep_gate_n}
C {devices/lab_pin.sym} 1880 3240 0 1 {name=l190 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1920 3270 0 0 {name=l191 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 3240 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3500 0 0 {name=MFOLAB L=0.5 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3530 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 3500 0 1 {name=l194 sig_type=std_logic lab=srv_n}
C {devices/lab_pin.sym} 20 3470 0 0 {name=l195 sig_type=std_logic lab=ab_n_bias}
C {devices/lab_pin.sym} 20 3500 0 0 {name=l196 sig_type=std_logic lab=ab_n_bias}
C {sky130_fd_pr/res_high_po.sym} 380 3500 0 0 {name=RPULL W=0.69 L=40 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 3470 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 3530 0 0 {name=l198 sig_type=std_logic lab=ab_n_bias}
C {devices/lab_pin.sym} 360 3500 0 1 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 3500 0 0 {name=CSRVN W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 760 3470 0 0 {name=l200 sig_type=std_logic lab=srv_n}
C {devices/lab_pin.sym} 760 3530 0 0 {name=l201 sig_type=std_logic lab=vss}
T {AB PMOS BIAS SERVO  a 20 uA replica of the output PMOS (1/17) and of MABP (1/5) set ab_p_bias directly, with no PMOS stack of two Vsg. MSRVPN (W=14.3) and MSRVNP (W=18.5) are trimmed so that the output devices rest near 0.38 and 0.45 mA at tt, as before the wide mirror unit} 0 3670 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3760 0 0 {name=MSRVPP L=0.5 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3790 0 0 {name=l202 sig_type=std_logic lab=rep_gate_p}
C {devices/lab_pin.sym} -20 3760 0 1 {name=l203 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 3730 0 0 {name=l204 sig_type=std_logic lab=srv_p_s}
C {devices/lab_pin.sym} 20 3760 0 0 {name=l205 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 380 3760 0 0 {name=RSRVP W=0.92 L=9.69 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 380 3730 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 3790 0 0 {name=l207 sig_type=std_logic lab=srv_p_s}
C {devices/lab_pin.sym} 360 3760 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 3760 0 0 {name=MREPABP L=0.35 W=41 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 3790 0 0 {name=l209 sig_type=std_logic lab=rep_bot}
C {devices/lab_pin.sym} 740 3760 0 1 {name=l210 sig_type=std_logic lab=ab_p_bias}
C {devices/lab_pin.sym} 780 3730 0 0 {name=l211 sig_type=std_logic lab=rep_gate_p}
C {devices/lab_pin.sym} 780 3760 0 0 {name=l212 sig_type=std_logic lab=rep_gate_p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 3760 0 0 {name=MREPBOT L=0.25 W=2.88 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 3730 0 0 {name=l213 sig_type=std_logic lab=rep_bot}
C {devices/lab_pin.sym} 1120 3760 0 1 {name=l214 sig_type=std_logic lab=rep_bot}
C {devices/lab_pin.sym} 1160 3790 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 3760 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 3760 0 0 {name=MREPOP L=0.42 W=7.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1540 3790 0 0 {name=l217 sig_type=std_logic lab=ab_p_bias}
C {devices/lab_pin.sym} 1500 3760 0 1 {name=l218 sig_type=std_logic lab=rep_gate_p}
C {devices/lab_pin.sym} 1540 3730 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1540 3760 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3760 0 0 {name=MSRVPN L=1 W=14.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3730 0 0 {name=l221 sig_type=std_logic lab=ab_p_bias}
C {devices/lab_pin.sym} 1880 3760 0 1 {name=l222 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1920 3790 0 0 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 3760 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 4020 0 0 {name=CSRVP W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 3990 0 0 {name=l225 sig_type=std_logic lab=ab_p_bias}
C {devices/lab_pin.sym} 0 4050 0 0 {name=l226 sig_type=std_logic lab=vss}
