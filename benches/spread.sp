* spread: VREF before and after the power-up calibration, one mismatch sample per run
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/calibrate.spice
.include benches/loads.spice

.control
save v(vref) v(vddd) v(vdd_s) v(vddd_s) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* KLU for the calibration transient, whose waveforms give every figure here
* (doc/notes/ci-time-and-search-stops.rst)
option klu
* VREF is read 78.5 us after the calibration releases the loop at typical (100.5 us in powerup),
* 48 us after VREF was within 0.1% of its final value there (131.1 us)
let t_stop = 180e-6
source benches/calibrate.ng
* before calibration: 1 us ahead of the rise of cal
let half = 0.5*v(vddd)[length(time) - 1]
meas tran cal_rise when v(cal)=$&half rise=1
let raw_t = cal_rise - 1e-6
meas tran raw_v find v(vref) at=$&raw_t
meas tran cal_v find v(vref) at=179u
let raw_mv = 1000*raw_v
let vref_mv = 1000*cal_v
echo "raw_mv = $&raw_mv"
echo "vref_mv = $&vref_mv"
.endc
.end
