* powerup: supply ramp, start-up, calibration by the logic through d_cosim, VREF
.include spice/bgr.spice
.include spice/hanvex.spice

* supplies through their source resistance, 10 us ramp
.param ramp=10u
vsup vdd_s 0 pwl(0 0 {ramp} {vdd})
rsup vdd_s vdd 20
vsupd vddd_s 0 pwl(0 0 {ramp} {vddd})
rsupd vddd_s vddd 20
vload vload_s 0 pwl(0 0 {ramp} {vdd})
rload vload_s vload 20
.include benches/loads.spice

* chip-side inputs with 20 ns edges through 1 kohm
vclk clk_s 0 pulse(0 {vddd} 12.5u 20n 20n 480n 1u)
rclk clk_s clk_a 1k
vrst rst_s 0 pwl(0 0 12u 0 12.02u {vddd})
rrst rst_s rst_a 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vrecal recal_s 0 0
rrecal recal_s recal_a 1k
vtest test_s 0 0
rtest test_s test_a 1k

* calibration logic
abridge_in [clk_a rst_a pd recal_a bg_ok dec test_a] [clk_d rst_d pd_d recal_d bgok_d dec_d test_d] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
acal [test_d dec_d bgok_d recal_d pd_d rst_d clk_d] [short_d done_d t5_d t4_d t3_d t2_d t1_d t0_d strobe_d eq_d search_d cal_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/hanvex_cal.vvp"]
abridge_out [cal_d search_d eq_d strobe_d t0_d t1_d t2_d t3_d t4_d t5_d done_d short_d]
+ [cal search eq strobe t0 t1 t2 t3 t4 t5 cal_done short] to_chip
.model to_chip dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n

.control
save v(vref) v(cal_done) v(cal) v(vdd) v(vddd) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(bg_ok)
+ i(vmn0) i(vmn1) i(vmn2) i(vmn3) i(vmp0) i(vmp1)
* KLU: a quarter of the sparse solver's factor time on this matrix, with the same time points
* (doc/notes/ci-time-and-search-stops.rst)
option klu
* The final value is read 60 us after CAL_DONE. From 198 us to 258 us VREF moved by 4.1 uV at
* slow and 2.3 uV at typical and -40 C, against the 1 mV of the 0.1% band, and the ready time
* by 0.05 us (powerup at slow on 2026-12-26, and at typical and -40 C on 2026-12-27 with a
* res_array of long segments since taken out)
let t_stop = 200e-6
let t_final = t_stop - 2e-6
* 50 ns at most a step: at slow it gave the code, VREF to 1 uV and the ready time of 10 ns
* (0, 1.007401 V, 140.879 us), in 6.6 minutes with KLU against 27 at 10 ns with the sparse
* solver, each beside seven other runs
tran 20n $&t_stop 0 50n
* CAL_DONE may not rise within the window at a cold corner; the measure then keeps this 1 s,
* which fails ready_time with a figure instead of voiding the run
let done_s = 1
let half = 0.5*v(vddd)[length(time)-1]
meas tran done_s when v(cal_done)=$&half rise=last
let cal_done_seen = done_s lt 1
echo "cal_done_seen = $&cal_done_seen"
meas tran vref_v find v(vref) at=$&t_final
let band = abs(v(vref) - vref_v) - 0.001*vref_v
meas tran settle when band=0 cross=last
let ready_us = 1e6*((done_s gt settle)*done_s + (settle ge done_s)*settle)
echo "ready_us = $&ready_us"
let code = (v(t0)[length(time)-1] gt 0.6) + 2*(v(t1)[length(time)-1] gt 0.6) + 4*(v(t2)[length(time)-1] gt 0.6) + 8*(v(t3)[length(time)-1] gt 0.6) + 16*(v(t4)[length(time)-1] gt 0.6) - 32*(v(t5)[length(time)-1] gt 0.6)
echo "trim_code = $&code"
meas tran ibn0_a find i(vmn0) at=$&t_final
let ibn0_ua = 1e6*abs(ibn0_a)
echo "ibn0_ua = $&ibn0_ua"
meas tran ibn1_a find i(vmn1) at=$&t_final
let ibn1_ua = 1e6*abs(ibn1_a)
echo "ibn1_ua = $&ibn1_ua"
meas tran ibn2_a find i(vmn2) at=$&t_final
let ibn2_ua = 1e6*abs(ibn2_a)
echo "ibn2_ua = $&ibn2_ua"
meas tran ibn3_a find i(vmn3) at=$&t_final
let ibn3_ua = 1e6*abs(ibn3_a)
echo "ibn3_ua = $&ibn3_ua"
meas tran ibp0_a find i(vmp0) at=$&t_final
let ibp0_ua = 1e6*abs(ibp0_a)
echo "ibp0_ua = $&ibp0_ua"
meas tran ibp1_a find i(vmp1) at=$&t_final
let ibp1_ua = 1e6*abs(ibp1_a)
echo "ibp1_ua = $&ibp1_ua"
let max_vgs_v = vecmax(v(vdd))
echo "max_vgs_v = $&max_vgs_v"
wrdata powerup.dat v(vdd) v(vddd) v(bg_ok) v(cal_done) v(cal) v(vref) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
.endc
.end
