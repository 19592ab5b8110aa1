* tc: trim search at the corner, then VREF from -40 to 85 C with the code held
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/calibrate.spice
.include benches/nodeset.spice
.include benches/loads.spice

* A copy of the resistor array with a known current in R3 gives R3 at every temperature and
* corner, and so the TlnT current from V(e) - V(k).
xrcopy 0 0 0 r3_copy 0 0 0 res_array
ircopy 0 r3_copy 100n

.control
save v(vref) v(vddd) v(vdd_s) v(vddd_s) v(cal) v(cal_done) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(xdut.xcore.e) v(xdut.xcore.k) v(r3_copy)
* KLU for the calibration transient (doc/notes/ci-time-and-search-stops.rst)
option klu
* CAL_DONE rises at 120 to 129 us at the three corners (powerup); the code is then held
let t_stop = 150e-6
source benches/calibrate.ng
let half = 0.5*v(vddd)[length(time) - 1]
meas tran cal_rise when v(cal)=$&half rise=1
let raw_t = cal_rise - 1e-6
meas tran vref_raw_v find v(vref) at=$&raw_t
meas tran vref_cal_v find v(vref) at=149u
source benches/hold.ng

* The sweeps run on KLU, each from 30 C, clear of the T·lnT crossover (21 to 26 C over the
* corners). Each sweep solves its first point afresh, and KLU found it at 30 C at every corner
* with code -1 and 0, where at 25 C it failed at slow with code 0 and a walk from -40 C failed
* at typical and slow.
option klu
dc temp 30 -40 -5
wrdata tc_cold.dat v(vref)
let tlnt_a = (v(xdut.xcore.e) - v(xdut.xcore.k))*@ircopy[dc]/v(r3_copy)
wrdata tlnt_cold.dat tlnt_a
dc temp 30 85 5
wrdata tc_hot.dat v(vref)
let tlnt_a = (v(xdut.xcore.e) - v(xdut.xcore.k))*@ircopy[dc]/v(r3_copy)
wrdata tlnt_hot.dat tlnt_a
.endc
.end
