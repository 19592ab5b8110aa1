* Calibration drive of the ota_trim block bench (ota_trim_latch.sp), which has no core and no
* logic, so search.ng in this folder stands in for the logic. The timing is the logic's: cal and
* search from 60 us, four cycles ahead of the first bit, six bits of 8 us from 64 us (equalise,
* settle, strobe), search released at 112 us, cal at 114 us, code held from then on. search.ng
* must agree.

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
vcal cal_s 0 pwl(0 0 60u 0 60.02u {vddd} 114u {vddd} 114.1u 0)
vsearch search_s 0 pwl(0 0 60u 0 60.02u {vddd} 112u {vddd} 112.02u 0)
veq eq_s 0 pwl(0 0 64u 0 64.02u {vddd} 65u {vddd} 65.02u 0 72u 0 72.02u {vddd} 73u {vddd} 73.02u 0
+ 80u 0 80.02u {vddd} 81u {vddd} 81.02u 0 88u 0 88.02u {vddd} 89u {vddd} 89.02u 0
+ 96u 0 96.02u {vddd} 97u {vddd} 97.02u 0 104u 0 104.02u {vddd} 105u {vddd} 105.02u 0)
vstrobe strobe_s 0 pwl(0 0 71u 0 71.02u {vddd} 72u {vddd} 72.02u 0 79u 0 79.02u {vddd} 80u {vddd} 80.02u 0
+ 87u 0 87.02u {vddd} 88u {vddd} 88.02u 0 95u 0 95.02u {vddd} 96u {vddd} 96.02u 0
+ 103u 0 103.02u {vddd} 104u {vddd} 104.02u 0 111u 0 111.02u {vddd} 112u {vddd} 112.02u 0)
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
