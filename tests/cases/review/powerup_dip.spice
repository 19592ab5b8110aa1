* VDD dips by 0.5 V for 2 us in bit 3 of the first search. At slow, powerup_slow (make review,
* 25 Dec 2026) has CAL rising at 59.5 us, and with the bits eight cycles after CAL bit 3 runs
* from 79.5 to 87.5 us with its strobe at 86.5 us; VDD falls from 81 us, is 0.5 V down from 82
* to 84 us and back at 85 us, 1.5 us before the strobe
vsup vdd_s 0 pwl(0 0 {ramp} {vdd} 81u {vdd} 82u {vdd-0.5} 84u {vdd-0.5} 85u {vdd})
let t_stop = 320e-6
