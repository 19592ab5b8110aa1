# Review cases: ota_trim with the latch at the slow and fast corners, and powerup variants at slow

set trim_checks {
    {{abs($trim_code - $ideal_code) <= 1} "code within 1 LSB of the ideal"}
    {{abs($release_mv) <= 0.25} "input error from CAL_DONE on at most 0.25 mV"}
    {{abs($dc_residual_mv) <= 0.25} "input error from DC at the code found at most 0.25 mV"}
}

# node A and the PTAT drop across R1 at each corner's temperature
set levels {
    typical {node_a 0.64 delta_vbe 0.054}
    slow {node_a 0.80 delta_vbe 0.0418}
    fast {node_a 0.55 delta_vbe 0.0642}
}

# R2 and R4 ask for +-6 and +-10 mV at the slow and fast corners (typical as well). The CI
# offsets (+-0.6, +-3.1, +-12 mV) run at typical in make blocks and here at slow; at fast they
# were cut from the review run of 25 Dec 2026 for time, as the DC analyses there do not all
# converge (doc/review_runs.rst).
set cases {}
foreach corner {slow} {
    foreach side {2 1} {
        foreach offset {0.6 -0.6 3.1 -3.1 12 -12} {
            set name [format "ota_trim_%s_m%d_%s" $corner $side [string map {- minus . p} $offset]]
            lappend cases [list $name tests/blocks/ota_trim_latch.sp $corner \
                [dict merge [dict get $levels $corner] [list offset_mv $offset offset_side $side]] $trim_checks]
        }
    }
}
foreach corner {typical slow fast} {
    foreach side {2 1} {
        foreach offset {6 -6 10 -10} {
            set name [format "ota_trim_%s_m%d_%s" $corner $side [string map {- minus . p} $offset]]
            lappend cases [list $name tests/blocks/ota_trim_latch.sp $corner \
                [dict merge [dict get $levels $corner] [list offset_mv $offset offset_side $side]] $trim_checks]
        }
    }
}


# Powerup at the slow corner with the real logic: the 10 us ramp as the reference, then the
# variants, each compared with the reference's code
set report tests/cases/review/powerup_report.ng
set against {borrow {{powerup_slow trim_code ref_code} {powerup_slow vref_v ref_vref_v}}}
set same_code {{abs($trim_code - $ref_code) <= 1} "code within 1 LSB of the 10 us ramp's"}
set done {{$cal_done_end == 1} "CAL_DONE high at the end"}

lappend cases [list powerup_slow benches/powerup.sp slow [list report $report] [list $done] 45]
lappend cases [list powerup_slow_ramp_1ms benches/powerup.sp slow \
    [dict merge $against [list replace tests/cases/review/powerup_ramp_1ms.spice report $report]] \
    [list $done $same_code] 150]
lappend cases [list powerup_slow_recal benches/powerup.sp slow \
    [dict merge $against [list replace tests/cases/review/powerup_recal.spice report $report]] \
    [list $done $same_code \
        {{($bgok_us < 17 && $calibrations == 2) || ($bgok_us > 25 && $calibrations == 1)} "RECAL waits for CAL_DONE, or is ignored while the logic is held in reset"}] 45]
# RECAL during the first search (tests/cases/review/powerup_recal_search.spice) is not asked by R7 and
# was cut from the review run for time on 25 Dec 2026.
lappend cases [list powerup_slow_dip benches/powerup.sp slow \
    [dict merge $against [list replace tests/cases/review/powerup_dip.spice \
        report [list $report tests/cases/review/powerup_dip.ng]]] \
    [list $done $same_code \
        {{$dip_bit == 3} "dip during bit 3 of the first search"} \
        {{!$bgok_fell || $calibrations >= 2} "the search restarts when bg_ok falls"}] 60]
foreach offset {3 -3} {
    lappend cases [list powerup_slow_offset_[string map {- minus} $offset] benches/powerup.sp slow \
        [dict merge $against [list setup tests/cases/review/powerup_offset.ng report $report offset_mv $offset]] \
        [list $done {{$ready_us <= 150} "ready within 150 us"}] 45]
}

# Misses of the circuit found by the review run of 25 Dec 2026 (doc/review_runs.rst). Offsets on M1
# mirror those on M2 of the other sign. The search ends below the code that nulls the closed loop:
# the trim step during the search runs on the PTAT current held with the untrimmed offset
# (held_ratio), not on the current after release (R4).
set r4 "search ends below the closed-loop ideal code (R4, trim step on the held PTAT current)"
set listed_misses [dict create]
foreach {case figures} {
    typical_m2_6 "held 1.10: code 11 against 12, 0.53 mV"
    typical_m1_minus6 "held 1.10: code 11 against 12, 0.53 mV"
    typical_m2_minus6 "held 0.88: code -14 against -13, 0.44 mV"
    typical_m1_6 "held 0.88: code -14 against -13, 0.44 mV"
    typical_m2_10 "held 1.18: code 19 against 20, 0.49 mV"
    typical_m1_minus10 "held 1.18: code 19 against 20, 0.49 mV"
    typical_m2_minus10 "held 0.80: code -22 against -21, 0.48 mV"
    typical_m1_10 "held 0.80: code -22 against -21, 0.48 mV"
    slow_m2_10 "held 1.22: code 23 against 25, 0.88 mV"
    slow_m1_minus10 "held 1.22: code 23 against 25, 0.88 mV"
    slow_m2_minus10 "held 0.74: code -28 against -26, 0.80 mV"
    slow_m1_10 "held 0.74: code -28 against -26, 0.80 mV"
    fast_m2_10 "held 1.14: code 15 against 17, 1.02 mV; some DC analyses at fast do not converge"
    fast_m1_minus10 "held 1.14: code 15 against 17, 1.02 mV; some DC analyses at fast do not converge"
    fast_m2_minus10 "held 0.83: code -19 against -17, 0.81 mV; some DC analyses at fast do not converge"
    fast_m1_10 "held 0.83: code -19 against -17, 0.81 mV; some DC analyses at fast do not converge"
    slow_m2_12 "held 1.27: code 28 against 30, 0.92 mV"
    slow_m1_minus12 "held 1.27: code 28 against 30, 0.92 mV"
    slow_m2_minus12 "held 0.68: code -32, the end of the range, against -31, 0.40 mV"
    slow_m1_12 "held 0.68: code -32, the end of the range, against -31, 0.40 mV"
} {
    dict set listed_misses ota_trim_$case "$r4, $figures"
}
dict set listed_misses powerup_slow_dip "the dip turns bit 3's decision (code -9 against -1), bg_ok stays high so the search is not restarted, and VREF ends at 1.029 V against 1.005 V with CAL_DONE high (R7)"
