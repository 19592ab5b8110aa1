* iq: supply current of the IP after calibration, less the bias that it delivers, from a transient
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/calibrate.spice
.include benches/loads.spice

.control
save v(vref) v(vddd) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vsup) i(vsupd) i(vmp0) i(vmp1)
* KLU for the calibration transient except at the fast corner (calibrate.spice)
let klu_op = @vklu[dc]
if klu_op eq 1
  option klu
end

* averaged from 35.5 to 50.5 us after CAL_DONE, which rises at 93.5 us
let t_stop = 144e-6
source benches/calibrate.ng
meas tran supply avg i(vsup) from=129u to=144u
meas tran digital avg i(vsupd) from=129u to=144u
meas tran source0 avg i(vmp0) from=129u to=144u
meas tran source1 avg i(vmp1) from=129u to=144u
let iq_ua = 1e6*(-supply - source0 - source1)
let iq_vddd_ua = -1e6*digital
let source0_ua = 1e6*source0
echo "iq_ua = $&iq_ua"
echo "iq_vddd_ua = $&iq_vddd_ua"
echo "source0_ua = $&source0_ua"
.endc
.end
