* startup: VREF from rest after a 1 us and a 1 ms supply ramp, the logic holding the loops closed
.include spice/bgr.spice
.include spice/hanvex.spice
.param ramp=1u
vsup vdd_s 0 pwl(0 0 {ramp} {vdd})
rsup vdd_s vdd 20
vsupd vddd_s 0 pwl(0 0 {ramp} {vddd})
rsupd vddd_s vddd 20
vload vload_s 0 pwl(0 0 {ramp} {vdd})
rload vload_s vload 20
vcal cal 0 0
vshort short 0 0
vsearch search 0 0
veq eq 0 0
vstrobe strobe 0 0
vpd pd 0 0
vtrim0 t0 0 0
vtrim1 t1 0 0
vtrim2 t2 0 0
vtrim3 t3 0 0
vtrim4 t4 0 0
vtrim5 t5 0 0
.include benches/loads.spice

.control
save v(vref)
* KLU: a quarter of the sparse solver's factor time on this matrix, with the same time points
* (doc/notes/ci-time-and-search-stops.rst)
option klu
let band_low = 0.97
let band_high = 1.03

* VREF has settled once it stays within 1% of its final value and inside the vref row's
* band. A final value outside the band gives the whole window after the ramp, so that a
* core that never started fails the row. VREF can settle before the ramp ends, which
* counts as zero.
tran 20n 90u 0 10n
let ramp_end = 1u
let window_end = 89u
meas tran fast_final_v find v(vref) at=89u
meas tran fast_peak_v max v(vref)
let fast_us = 1e6*(window_end - ramp_end)
if (fast_final_v ge band_low) and (fast_final_v le band_high)
  let low = 0.99*fast_final_v
  let low = (low gt band_low)*low + (low le band_low)*band_low
  let high = 1.01*fast_final_v
  let high = (high lt band_high)*high + (high ge band_high)*band_high
  let outside = (v(vref) lt low) + (v(vref) gt high)
  meas tran fast_settle when outside=0.5 cross=last
  let fast_us = 1e6*(fast_settle - ramp_end)
  if fast_us lt 0
    let fast_us = 0
  end
end
echo "fast_us = $&fast_us"

* The step stays at ngspice's default of 100 ns. Steps of up to 1 us gave the same figures at
* typical in a ninth of the time points, but at slow with npn_array's own extraction and the
* long-segment res_array the run stopped at 0.499 ms on a time step too small in an npn13G2 unit
* (doc/notes/calibration-from-operating-point.rst).
alterparam ramp=1m
reset
tran 100n 1.09m
let ramp_end = 1m
let window_end = 1.089m
meas tran slow_final_v find v(vref) at=1.089m
meas tran slow_peak_v max v(vref)
let slow_us = 1e6*(window_end - ramp_end)
if (slow_final_v ge band_low) and (slow_final_v le band_high)
  let low = 0.99*slow_final_v
  let low = (low gt band_low)*low + (low le band_low)*band_low
  let high = 1.01*slow_final_v
  let high = (high lt band_high)*high + (high ge band_high)*band_high
  let outside = (v(vref) lt low) + (v(vref) gt high)
  meas tran slow_settle when outside=0.5 cross=last
  let slow_us = 1e6*(slow_settle - ramp_end)
  if slow_us lt 0
    let slow_us = 0
  end
end
echo "slow_us = $&slow_us"
.endc
.end
