* psrr: trim search, then VREF's rejection of a ripple on VDD with the code held
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/calibrate.spice
.include benches/nodeset.spice
.include benches/loads.spice

.control
save v(vref) v(vddd) v(vdd_s) v(vddd_s) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* KLU for the calibration transient; hold.ng's reset drops it, so what follows runs on the
* sparse solver (doc/notes/ci-time-and-search-stops.rst)
option klu
* CAL_DONE rises at 120 to 129 us at the three corners (powerup); the code is then held
let t_stop = 150e-6
source benches/calibrate.ng
source benches/hold.ng
alter @vsup[acmag] = 1
ac dec 10 10 1meg
let rejection = -db(v(vref))
wrdata psrr.dat rejection
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
.endc
.end
