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
save v(vref) v(bg_ok) v(xdut.xcore.gp) v(xdut.xcore.gc) v(xdut.xcore.gt) v(xdut.xcore.vgp) v(xdut.xcore.vgc) v(xdut.xcore.vgt) v(xdut.xcore.vba) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.xcore.d) v(xdut.xcore.xstart.kick)
tran 20n 90u 0 10n
meas tran final find v(vref) at=89u
let band = abs(v(vref) - final) - 0.01*final
meas tran settle when band=0 cross=last
* VREF can settle before the ramp ends, which counts as zero
let fast_us = 1e6*settle - 1
if fast_us lt 0
  let fast_us = 0
end
echo "fast_us = $&fast_us"

alterparam ramp=1m
reset
tran 100n 1.09m
meas tran final find v(vref) at=1.089m
let band = abs(v(vref) - final) - 0.01*final
meas tran settle when band=0 cross=last
let slow_settle_us = 1e6*settle
echo "slow_settle_us = $&slow_settle_us"
let slow_us = slow_settle_us - 1000
if slow_us lt 0
  let slow_us = 0
end
echo "slow_us = $&slow_us"
.endc
.end
