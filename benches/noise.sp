* noise: trim search, then VREF's noise density with the code held
.include spice/bgr.spice
.include spice/hanvex.spice
.include benches/search_drive.spice
.include benches/loads.spice

.control
save v(vref) v(dec) v(vddd) v(vdd_s) v(vddd_s)
let t_stop = 140e-6
set logic_node = vddd
source benches/search.ng
noise v(vref) vsup dec 10 100 1meg
setplot noise1
meas noise vn_10k find onoise_spectrum at=10k
let vn_10k_uv = vn_10k*1e6
echo "vn_10k_uv = $&vn_10k_uv"
.endc
.end
