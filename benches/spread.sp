* spread: VREF before and after the power-up calibration, one mismatch sample per run
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/calibrate.spice
.include benches/nodeset.spice
.include benches/loads.spice

.control
save v(vref) v(vddd) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
* KLU for the calibration transient except at the fast corner (calibrate.spice)
let klu_op = @vklu[dc]
if klu_op eq 1
  option klu
end

* VREF is read 73.5 us after the calibration releases the loop at 69.5 us, as in powerup at
* typical, where VREF was within 0.1% of its final value 28 us after the release
let t_stop = 144e-6
source benches/calibrate.ng
meas tran cal_v find v(vref) at=143u
let raw_mv = 1000*vref_start_v
let vref_mv = 1000*cal_v
echo "raw_mv = $&raw_mv"
echo "vref_mv = $&vref_mv"
.endc
.end
