* compliance: trim search, then every bias output swept from 0.5 V to VDD - 0.7 V
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/search_drive.spice

xdut vdd vddd 0 vref ibn0 ibn1 ibn2 ibn3 ibp0 ibp1 pd cal search eq strobe
+ t0 t1 t2 t3 t4 t5 bg_ok dec hanvex
cvref vref 0 2p
vout out 0 1.4
vmn0 out ibn0 0
vmn1 out ibn1 0
vmn2 out ibn2 0
vmn3 out ibn3 0
vmp0 ibp0 out 0
vmp1 ibp1 out 0

.control
save v(vref) v(dec) v(vddd) v(vdd_s) v(vddd_s) v(vdd)
let t_stop = 140e-6
set logic_node = vddd
source benches/search.ng
let low = 0.5
let high = v(vdd)[length(time)-1] - 0.7
let middle = 0.5*(low + high)
dc vout $&low $&high 0.01
let current = i(vmn0)
meas dc sink0_mid find current at=$&middle
let sink0_pct = 100*vecmax(abs(current - sink0_mid))/abs(sink0_mid)
echo "sink0_pct = $&sink0_pct"
let current = i(vmn1)
meas dc sink1_mid find current at=$&middle
let sink1_pct = 100*vecmax(abs(current - sink1_mid))/abs(sink1_mid)
echo "sink1_pct = $&sink1_pct"
let current = i(vmn2)
meas dc sink2_mid find current at=$&middle
let sink2_pct = 100*vecmax(abs(current - sink2_mid))/abs(sink2_mid)
echo "sink2_pct = $&sink2_pct"
let current = i(vmn3)
meas dc sink3_mid find current at=$&middle
let sink3_pct = 100*vecmax(abs(current - sink3_mid))/abs(sink3_mid)
echo "sink3_pct = $&sink3_pct"
let current = i(vmp0)
meas dc source0_mid find current at=$&middle
let source0_pct = 100*vecmax(abs(current - source0_mid))/abs(source0_mid)
echo "source0_pct = $&source0_pct"
let current = i(vmp1)
meas dc source1_mid find current at=$&middle
let source1_pct = 100*vecmax(abs(current - source1_mid))/abs(source1_mid)
echo "source1_pct = $&source1_pct"
.endc
.end
