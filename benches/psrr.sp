* psrr: trim search, then VREF's rejection of a ripple on VDD with the code held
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
alter @vsup[acmag] = 1
ac dec 10 10 1meg
let rejection = -db(v(vref))
wrdata psrr.dat rejection
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_100k_db find rejection at=100k
.endc
.end
