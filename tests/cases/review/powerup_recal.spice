* RECAL high from 20 us to 25 us, before the first CAL_DONE
vrecal recal_s 0 pwl(0 0 20u 0 20.02u {vddd} 25u {vddd} 25.02u 0)
