* noise: trim search, then VREF's noise density with the code held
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
noise v(vref) vsup lin 1 10k 10k
setplot noise1
let vn_10k_uv = onoise_spectrum*1e6
echo "vn_10k_uv = $&vn_10k_uv"

* spectrum for the datasheet; the one-point analysis above made no integrated-noise plot,
* so this spectrum is noise2
noise v(vref) vsup dec 10 10 1meg
setplot noise2
wrdata noise.dat onoise_spectrum
.endc
.end
