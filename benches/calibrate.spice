* Power-up calibration for the benches that need the trimmed circuit: the supplies ramp, and the
* calibration logic, in d_cosim as in powerup.sp, runs the start-up wait and the trim search on
* the IP's own latch decisions, in one transient with no stop. calibrate.ng runs it.
*
* The trim inputs reach the IP through the hold sources vhold0 to vhold5, at 0 V while the logic
* drives them. A co-simulation runs once only, and in any analysis after the transient it prints
* warnings and its outputs read 0, so for the DC, AC and noise analyses after the calibration
* hold.ng sets logic to 0 and resets the circuit: the logic and its bridges then leave the
* circuit, 0 V sources stand in for their outputs, and hold.ng puts the code found on the hold
* sources. The decks that need no analysis after the transient do not source hold.ng.

* supplies through their source resistance, 10 us ramp
.param ramp=10u
vsup vdd_s 0 pwl(0 0 {ramp} {vdd})
rsup vdd_s vdd 20
vsupd vddd_s 0 pwl(0 0 {ramp} {vddd})
rsupd vddd_s vddd 20
vload vload_s 0 pwl(0 0 {ramp} {vdd})
rload vload_s vload 20

* chip-side inputs with 20 ns edges through 1 kohm, as in powerup.sp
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

* calibration logic, while logic is 1
.param logic=1
.if (logic == 1)
abridge_in [clk_a rst_a pd recal_a bg_ok dec test_a] [clk_d rst_d pd_d recal_d bgok_d dec_d test_d] to_logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
acal [test_d dec_d bgok_d recal_d pd_d rst_d clk_d] [short_d done_d t5_d t4_d t3_d t2_d t1_d t0_d strobe_d eq_d search_d cal_d] calibration
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/hanvex_cal.vvp"]
abridge_out [cal_d search_d eq_d strobe_d t0_d t1_d t2_d t3_d t4_d t5_d done_d short_d]
+ [cal search eq strobe tl0 tl1 tl2 tl3 tl4 tl5 cal_done short] to_chip
.model to_chip dac_bridge out_low=0 out_high={vddd} t_rise=10n t_fall=10n
.else
* the logic's outputs after calibration: every control low, the code on the hold sources
vcal_h cal 0 0
vsearch_h search 0 0
veq_h eq 0 0
vstrobe_h strobe 0 0
vshort_h short 0 0
vdone_h cal_done 0 0
vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 0
vtl3 tl3 0 0
vtl4 tl4 0 0
vtl5 tl5 0 0
.endif

* hold sources, trim net minus the logic's output
vhold0 t0 tl0 0
vhold1 t1 tl1 0
vhold2 t2 tl2 0
vhold3 t3 tl3 0
vhold4 t4 tl4 0
vhold5 t5 tl5 0

* the circuit's temperature as a voltage, which hold.ng reads
btemp temp_probe 0 v = temper
rtemp temp_probe 0 1meg
