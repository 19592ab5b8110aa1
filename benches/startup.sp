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
* KLU for the 1 us ramp: a quarter of the sparse solver's factor time on this matrix, with the
* same time points (doc/notes/ci-time-and-search-stops.rst)
option klu
let band_low = 0.97
let band_high = 1.03

* VREF has settled once it stays within 1% of its final value and inside the vref row's
* band. A final value outside the band gives the whole window after the ramp, so that a
* core that never started fails the row. VREF can settle before the ramp ends, which
* counts as zero. The settling time is read between two time points, so to the step, at
* most 50 ns here, a thousandth of the row's 50 us.
tran 20n 90u 0 50n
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

* The 1 ms ramp is run only for a core that came up on the 1 us ramp. A core whose VREF ends
* outside the band there has failed startup_fast_ramp already, and its slow_us is not printed,
* so startup_slow_ramp has no figure and fails as well.
if (fast_final_v lt band_low) or (fast_final_v gt band_high)
  echo "slow ramp not run: VREF $&fast_final_v V at 89 us after the 1 us ramp, outside the band"
else
* Steps of up to 250 ns on the 1 ms ramp. Below about 1.5 V on this ramp the core is not biased,
* and at slow steps of 0.7 to 1.2 us stopped it at 0.22 to 0.50 ms with a time step too small in
* an npn13G2 unit, on the start-up before this one and on versions tried on the way
* (doc/notes/start-up-windup-cold.rst).
* The reset drops option klu, so this ramp runs on the sparse solver, which stopped less often
* there than klu set again after the reset.
alterparam ramp=1m
reset
tran 100n 1.09m 0 250n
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
end
.endc
.end
