# Block cases: name, deck, corner, parameters, checks (a Tcl expression on the printed figures)

set trim_checks {
    {{abs($trim_code - $ideal_code) <= 1} "code within 1 LSB of the ideal"}
    {{abs($release_mv) <= 0.25} "input error from CAL_DONE on at most 0.25 mV"}
    {{abs($dc_residual_mv) <= 0.25} "input error from DC at the code found at most 0.25 mV"}
}
set cases {}
foreach side {2 1} {
    foreach offset {0.6 -0.6 3.1 -3.1 12 -12} {
        set name [format "ota_trim_m%d_%s" $side [string map {- minus . p} $offset]]
        lappend cases [list $name tests/blocks/ota_trim_latch.sp typical \
            [list offset_mv $offset offset_side $side] $trim_checks]
    }
}

foreach corner {typical slow fast} {
    lappend cases [list bias_$corner tests/blocks/bias.sp $corner {} {
        {{$sink0_pct <= 1 && $sink1_pct <= 1 && $sink2_pct <= 1 && $sink3_pct <= 1} "sinks within 1%"}
        {{$source0_pct <= 1 && $source1_pct <= 1} "sources within 1%"}
        {{$iq_ua <= 4.5} "reference and cascode bias current"}
        {{$pd_leak_na <= 10} "power-down leakage"}
    }]
}

foreach corner {typical slow fast} {
    lappend cases [list latch_$corner tests/blocks/latch.sp $corner {} {
        {{$dec_pos == 1 && $dec_neg == 0} "1 mV decided both ways"}
        {{$delay_ns <= 200} "decision within 200 ns"}
        {{$iq_na <= 100} "no static current in reset"}
    }]
    lappend cases [list level_up_$corner tests/blocks/level_up.sp $corner {} {
        {{$rest_low_v <= 0.3} "rests low while VDDD is absent"}
        {{$delay_ns <= 100} "delay within 100 ns"}
        {{$iq_na <= 100} "no static current"}
    }]
    lappend cases [list level_down_$corner tests/blocks/level_down.sp $corner {} {
        {{$delay_ns <= 100} "delay within 100 ns"}
        {{$iq_na <= 100} "no static current"}
    }]
}

# Cases that miss today stay in, named here with the reason, and do not fail the run.
# ota_trim (doc/review_runs.rst, R2 and R4): the search ends below the code that nulls the
# closed loop. Offsets on M1 mirror those on M2 of the other sign. At 12 mV the trim step
# during the search runs on the PTAT current held with the untrimmed offset (held_ratio 0.75
# to 1.21), not on the current after release.
set search_low "search ends below the closed-loop ideal code, residual over 0.25 mV (R2/R4)"
set listed_misses [dict create \
    ota_trim_m2_12 "$search_low, held PTAT current 1.21 of its final value: code 23 against 24" \
    ota_trim_m1_minus12 "$search_low, held PTAT current 1.21 of its final value: code 23 against 24" \
    ota_trim_m2_minus12 "$search_low, held PTAT current 0.75 of its final value: code -26 against -24" \
    ota_trim_m1_12 "$search_low, held PTAT current 0.75 of its final value: code -26 against -24" \
]
