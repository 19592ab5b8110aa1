* 1 ms supply ramp, with RST_N held low by the power-on reset until 2 us after its end
.param ramp=1m
vrst rst_s 0 pwl(0 0 1.002m 0 1.00202m {vddd})
let t_stop = 1.2e-3
