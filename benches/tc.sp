* tc: trim search at the corner, then VREF from -40 to 85 C with the code held
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/search_drive.spice
.include benches/nodeset.spice
.include benches/loads.spice

.control
save v(vref) v(dec) v(vddd) v(vdd_s) v(vddd_s)
let t_stop = 140e-6
set logic_node = vddd
source benches/search.ng
meas tran vref_cal_v find v(vref) at=139u

* two sweeps outward from room temperature, each from the held state and the nodeset
dc temp 25 -40 -5
wrdata tc_cold.dat v(vref)
source benches/hold.ng
dc temp 25 85 5
wrdata tc_hot.dat v(vref)
.endc
.end
