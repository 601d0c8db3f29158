mixer_switch: conductance of one mixer switch against its gate voltage

* The switch as drawn in mixer_core, source at vcm and 1 mV across it
vg gate 0 0
vs source 0 {vdd/4}
vd drain source 1m
xswitch drain gate source 0 sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15 m=30

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vg 0 2.2 5m
let g_switch = -i(vd)/1m
wrdata mixer_switch.dat g_switch
rusage totalcputime
.endc

.end
