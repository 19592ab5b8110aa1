* Calibration drive of the ota_trim block bench (ota_trim_latch.sp), which has no core and no
* logic, so search.ng in this folder stands in for the logic. The timing is the logic's: cal and
* search from 60 us, eight cycles ahead of the first bit, six bits of 8 us from 68 us
* (equalise, settle, strobe), search released at 116 us, cal at 118 us, code held from then on.
* search.ng must agree.

* supplies through their source resistance, 10 us ramp
.param ramp=10u
vsup vdd_s 0 pwl(0 0 {ramp} {vdd})
rsup vdd_s vdd 20
vsupd vddd_s 0 pwl(0 0 {ramp} {vddd})
rsupd vddd_s vddd 20
vload vload_s 0 pwl(0 0 {ramp} {vdd})
rload vload_s vload 20

* sequence, 20 ns edges through 1 kohm, but the fall of cal that ends the calibration takes
* 100 ns: in 20 ns it stopped one mismatch sample on QA1 with a time step too small
vcal cal_s 0 pwl(0 0 60u 0 60.02u {vddd} 118u {vddd} 118.1u 0)
vsearch search_s 0 pwl(0 0 60u 0 60.02u {vddd} 116u {vddd} 116.02u 0)
veq eq_s 0 pwl(0 0 68u 0 68.02u {vddd} 69u {vddd} 69.02u 0 76u 0 76.02u {vddd} 77u {vddd} 77.02u 0
+ 84u 0 84.02u {vddd} 85u {vddd} 85.02u 0 92u 0 92.02u {vddd} 93u {vddd} 93.02u 0
+ 100u 0 100.02u {vddd} 101u {vddd} 101.02u 0 108u 0 108.02u {vddd} 109u {vddd} 109.02u 0)
vstrobe strobe_s 0 pwl(0 0 75u 0 75.02u {vddd} 76u {vddd} 76.02u 0 83u 0 83.02u {vddd} 84u {vddd} 84.02u 0
+ 91u 0 91.02u {vddd} 92u {vddd} 92.02u 0 99u 0 99.02u {vddd} 100u {vddd} 100.02u 0
+ 107u 0 107.02u {vddd} 108u {vddd} 108.02u 0 115u 0 115.02u {vddd} 116u {vddd} 116.02u 0)
rcal cal_s cal 1k
rsearch search_s search 1k
req eq_s eq 1k
rstrobe strobe_s strobe 1k
vpd pd 0 0
vshort short 0 0

* trim code, stepped by search.ng through the PWL lists with 100 ns edges
vtrim0 trim0_s 0 pwl(0 0 1 0)
vtrim1 trim1_s 0 pwl(0 0 1 0)
vtrim2 trim2_s 0 pwl(0 0 1 0)
vtrim3 trim3_s 0 pwl(0 0 1 0)
vtrim4 trim4_s 0 pwl(0 0 1 0)
vtrim5 trim5_s 0 pwl(0 0 1 0)
rtrim0 trim0_s t0 1k
rtrim1 trim1_s t1 1k
rtrim2 trim2_s t2 1k
rtrim3 trim3_s t3 1k
rtrim4 trim4_s t4 1k
rtrim5 trim5_s t5 1k
