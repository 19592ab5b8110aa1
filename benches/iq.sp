* iq: supply current of the IP after calibration, less the bias that it delivers, from a transient
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/search_drive.spice
.include benches/loads.spice

.control
save v(vref) v(dec) v(vddd) v(vdd_s) v(vddd_s) i(vsup) i(vsupd) i(vmp0) i(vmp1) i(vmn0)
let t_stop = 160e-6
set logic_node = vddd
source benches/search.ng
meas tran supply avg i(vsup) from=145u to=160u
meas tran digital avg i(vsupd) from=145u to=160u
meas tran source0 avg i(vmp0) from=145u to=160u
meas tran source1 avg i(vmp1) from=145u to=160u
let iq_ua = 1e6*(-supply - source0 - source1)
let iq_vddd_ua = -1e6*digital
let source0_ua = 1e6*source0
echo "iq_ua = $&iq_ua"
echo "iq_vddd_ua = $&iq_vddd_ua"
echo "source0_ua = $&source0_ua"
.endc
.end
