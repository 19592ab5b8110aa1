* iq: supply current of the IP after calibration, less the bias that it delivers, from a transient
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/calibrate.spice
.include benches/loads.spice

.control
save v(vref) v(vddd) v(vdd_s) v(vddd_s) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vsup) i(vsupd) i(vmp0) i(vmp1)
* KLU for the calibration transient, whose waveforms give every figure here
* (doc/notes/ci-time-and-search-stops.rst)
option klu
* averaged from 40.5 us after CAL_DONE at typical (124.5 us in powerup)
let t_stop = 180e-6
source benches/calibrate.ng
meas tran supply avg i(vsup) from=165u to=180u
meas tran digital avg i(vsupd) from=165u to=180u
meas tran source0 avg i(vmp0) from=165u to=180u
meas tran source1 avg i(vmp1) from=165u to=180u
let iq_ua = 1e6*(-supply - source0 - source1)
let iq_vddd_ua = -1e6*digital
let source0_ua = 1e6*source0
echo "iq_ua = $&iq_ua"
echo "iq_vddd_ua = $&iq_vddd_ua"
echo "source0_ua = $&source0_ua"
.endc
.end
