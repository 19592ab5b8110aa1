* VDD dips by 0.5 V for 2 us in bit 3 of the first search. At slow, powerup_slow (make review,
* 25 Dec 2026) has CAL rising at 59.5 us, so bit 3 runs from 75.5 to 83.5 us with its strobe at
* 82.5 us; VDD falls from 77 us, is 0.5 V down from 78 to 80 us and back at 81 us, 1.5 us before
* the strobe
vsup vdd_s 0 pwl(0 0 {ramp} {vdd} 77u {vdd} 78u {vdd-0.5} 80u {vdd-0.5} 81u {vdd})
let t_stop = 320e-6
