* RECAL high from 80 us to 85 us, during the first search
vrecal recal_s 0 pwl(0 0 80u 0 80.02u {vddd} 85u {vddd} 85.02u 0)
let t_stop = 320e-6
