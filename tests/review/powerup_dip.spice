* VDD dips by 0.5 V for 2 us in bit 3 of the first search, which runs from 79.5 to 87.5 us at slow;
* it is back 0.5 us before the strobe
vsup vdd_s 0 pwl(0 0 {ramp} {vdd} 81u {vdd} 82u {vdd-0.5} 84u {vdd-0.5} 85u {vdd})
let t_stop = 320e-6
