res_noise: noise of one res_high_po leg resistor in .noise

* The unit leg of csb_phase is driven from the test source through a
* noiseless resistor, so the output noise is the leg's own noise alone.
vtest drive 0 dc 0 ac 1
rref drive mid 62.5k noisy=0
xleg mid 0 0 sky130_fd_pr__res_high_po W=0.35 L=61.3 mult=1 m=1

.control
ac lin 1 5meg 5meg
let ratio = mag(v(mid))
let r_leg = 62.5k*ratio/(1-ratio)
print r_leg
noise v(mid) vtest lin 1 5meg 5meg
setplot noise1
let vn_leg = onoise_spectrum
print vn_leg
rusage totalcputime
.endc

.end
