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

* Each sweep starts where the nodeset fits: the corner's own temperature at slow (3.0 V) and
* fast (3.6 V), and room temperature, outward in two halves, at typical.
if supply lt 3.15
  dc temp -40 85 5
  wrdata tc_up.dat v(vref)
else
  if supply gt 3.45
    dc temp 85 -40 -5
    wrdata tc_down.dat v(vref)
  else
    dc temp 25 -40 -5
    wrdata tc_cold.dat v(vref)
    dc temp 30 85 5
    wrdata tc_hot.dat v(vref)
  end
end
.endc
.end
