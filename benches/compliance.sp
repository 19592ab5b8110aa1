* compliance: trim search with every bias output at 0.5 V, then all of them ramped slowly to
* VDD - 0.7 V. The ramp runs in the transient, at 18 mV/us, so the output capacitance adds
* under 0.1% to the current, and no DC operating point is needed at the cold corner. The ramp
* waits until 300 us, because at the slow corner the core is still settling at 240 us.
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/calibrate.spice

xdut vdd vddd 0 vref ibn0 ibn1 ibn2 ibn3 ibp0 ibp1 pd cal short search eq strobe
+ t0 t1 t2 t3 t4 t5 bg_ok dec hanvex
cvref vref 0 2p
vout out 0 pwl(0 0.5 300u 0.5 400u {vdd-0.7})
vmn0 out ibn0 0
vmn1 out ibn1 0
vmn2 out ibn2 0
vmn3 out ibn3 0
vmp0 ibp0 out 0
vmp1 ibp1 out 0

.control
save v(vref) v(vddd) v(vdd_s) v(vddd_s) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vmn0) i(vmn1) i(vmn2) i(vmn3) i(vmp0) i(vmp1)
* KLU for the calibration transient, whose waveforms give every figure here
* (doc/notes/ci-time-and-search-stops.rst)
option klu
let t_stop = 401e-6
source benches/calibrate.ng
meas tran sink0_mid find i(vmn0) at=350u
meas tran sink0_high max i(vmn0) from=300u to=400u
meas tran sink0_low min i(vmn0) from=300u to=400u
let sink0_up = abs(sink0_high - sink0_mid)
let sink0_down = abs(sink0_low - sink0_mid)
let sink0_pct = 100*(((sink0_up gt sink0_down)*sink0_up + (sink0_up le sink0_down)*sink0_down))/abs(sink0_mid)
echo "sink0_pct = $&sink0_pct"
meas tran sink1_mid find i(vmn1) at=350u
meas tran sink1_high max i(vmn1) from=300u to=400u
meas tran sink1_low min i(vmn1) from=300u to=400u
let sink1_up = abs(sink1_high - sink1_mid)
let sink1_down = abs(sink1_low - sink1_mid)
let sink1_pct = 100*(((sink1_up gt sink1_down)*sink1_up + (sink1_up le sink1_down)*sink1_down))/abs(sink1_mid)
echo "sink1_pct = $&sink1_pct"
meas tran sink2_mid find i(vmn2) at=350u
meas tran sink2_high max i(vmn2) from=300u to=400u
meas tran sink2_low min i(vmn2) from=300u to=400u
let sink2_up = abs(sink2_high - sink2_mid)
let sink2_down = abs(sink2_low - sink2_mid)
let sink2_pct = 100*(((sink2_up gt sink2_down)*sink2_up + (sink2_up le sink2_down)*sink2_down))/abs(sink2_mid)
echo "sink2_pct = $&sink2_pct"
meas tran sink3_mid find i(vmn3) at=350u
meas tran sink3_high max i(vmn3) from=300u to=400u
meas tran sink3_low min i(vmn3) from=300u to=400u
let sink3_up = abs(sink3_high - sink3_mid)
let sink3_down = abs(sink3_low - sink3_mid)
let sink3_pct = 100*(((sink3_up gt sink3_down)*sink3_up + (sink3_up le sink3_down)*sink3_down))/abs(sink3_mid)
echo "sink3_pct = $&sink3_pct"
meas tran source0_mid find i(vmp0) at=350u
meas tran source0_high max i(vmp0) from=300u to=400u
meas tran source0_low min i(vmp0) from=300u to=400u
let source0_up = abs(source0_high - source0_mid)
let source0_down = abs(source0_low - source0_mid)
let source0_pct = 100*(((source0_up gt source0_down)*source0_up + (source0_up le source0_down)*source0_down))/abs(source0_mid)
echo "source0_pct = $&source0_pct"
meas tran source1_mid find i(vmp1) at=350u
meas tran source1_high max i(vmp1) from=300u to=400u
meas tran source1_low min i(vmp1) from=300u to=400u
let source1_up = abs(source1_high - source1_mid)
let source1_down = abs(source1_low - source1_mid)
let source1_pct = 100*(((source1_up gt source1_down)*source1_up + (source1_up le source1_down)*source1_down))/abs(source1_mid)
echo "source1_pct = $&source1_pct"
wrdata compliance.dat i(vmn0) i(vmn1) i(vmn2) i(vmn3) i(vmp0) i(vmp1)
.endc
.end
