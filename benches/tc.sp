* tc: trim search at the corner, then VREF from -40 to 85 C with the code held
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/search_drive.spice
.include benches/nodeset.spice
.include benches/loads.spice

* A copy of the resistor array with a known current in R3 gives R3 at every temperature and
* corner, and so the TlnT current from V(e) - V(k).
xrcopy 0 0 0 r3_copy 0 0 0 res_array
ircopy 0 r3_copy 100n

.control
save v(vref) v(dec) v(vddd) v(vdd_s) v(vddd_s) v(xdut.xcore.e) v(xdut.xcore.k) v(r3_copy)
let t_stop = 140e-6
set logic_node = vddd
source benches/search.ng
meas tran vref_raw_v find v(vref) at=59u
meas tran vref_cal_v find v(vref) at=139u

* two sweeps outward from room temperature, each from the held state and the nodeset
dc temp 25 -40 -5
wrdata tc_cold.dat v(vref)
let tlnt_a = (v(xdut.xcore.e) - v(xdut.xcore.k))*@ircopy[dc]/v(r3_copy)
wrdata tlnt_cold.dat tlnt_a
source benches/hold.ng
dc temp 25 85 5
wrdata tc_hot.dat v(vref)
let tlnt_a = (v(xdut.xcore.e) - v(xdut.xcore.k))*@ircopy[dc]/v(r3_copy)
wrdata tlnt_hot.dat tlnt_a
.endc
.end
