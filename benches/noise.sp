* noise: trim search, then VREF's noise density with the code held
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/calibrate.spice
.include benches/nodeset.spice
.include benches/loads.spice

.control
save v(vref) v(vddd) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* KLU for the calibration transient except at the fast corner (calibrate.spice); hold.ng's
* reset drops it, so what follows runs on the sparse solver
let klu_op = @vklu[dc]
if klu_op eq 1
  option klu
end
* CAL_DONE rises at 93.5 us, and only the code is needed from the transient
let t_stop = 96e-6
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
