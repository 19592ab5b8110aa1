* spread: VREF before and after the trim search, one mismatch sample per run
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/search_drive.spice
.include benches/loads.spice

.control
save v(vref) v(dec) v(vddd) v(vdd_s) v(vddd_s)
let t_stop = 140e-6
set logic_node = vddd
* gmin 1e-15 S: with the default two samples stopped at a strobe (doc/notes/search-stop-strobe.rst)
option gmin=1e-15
source benches/search.ng
meas tran raw_v find v(vref) at=59u
meas tran cal_v find v(vref) at=139u
let raw_mv = 1000*raw_v
let vref_mv = 1000*cal_v
echo "raw_mv = $&raw_mv"
echo "vref_mv = $&vref_mv"
.endc
.end
