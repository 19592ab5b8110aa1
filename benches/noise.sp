* noise: trim search, then VREF's noise density with the code held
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
noise v(vref) vsup lin 1 10k 10k
setplot noise1
let vn_10k_uv = onoise_spectrum*1e6
echo "vn_10k_uv = $&vn_10k_uv"

* spectrum for the datasheet; the one-point analysis above made no integrated-noise plot,
* so this spectrum is noise2
noise v(vref) vsup dec 10 10 1meg
setplot noise2
wrdata noise.dat onoise_spectrum
.endc
.end
