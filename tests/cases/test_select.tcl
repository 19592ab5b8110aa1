# Test select on transistors: powerup at typical with TEST_SHORT low and high, once with an offset
# planted on ota_trim's input device on node A and once with one planted in the core. With the
# inputs shorted the search must find the amplifier's offset and ignore the core's.

set setup {tests/cases/test_select/save.ng}
set report [list tests/cases/review/powerup_report.ng tests/cases/test_select/report.ng]
set done {{$cal_done_end == 1} "CAL_DONE high at the end"}
set cases {}
set listed_misses [dict create]

foreach mode {normal short} {
    set params [list setup [list {*}$setup tests/cases/review/powerup_offset.ng] report $report offset_mv 3]
    set checks [list $done]
    if {$mode eq "short"} {
        dict set params replace tests/cases/test_select/short.spice
        dict set params borrow {{select_normal_amplifier trim_code normal_code}}
        lappend checks {{$short_seen == 1} "short_inputs high during the search"} \
            {{abs($trim_code - $normal_code) <= 1} "the amplifier's offset read as in normal use, within 1 LSB"}
    } else {
        lappend checks {{$short_seen == 0} "short_inputs low"} \
            {{$trim_code >= 4} "+3 mV on node A's input device found"}
    }
    lappend cases [list select_${mode}_amplifier benches/powerup.sp typical $params $checks 45]
}

foreach mode {normal short} {
    set params [list setup [list {*}$setup tests/cases/test_select/core_offset.ng] report $report]
    set checks [list $done]
    if {$mode eq "short"} {
        dict set params replace tests/cases/test_select/short.spice
        lappend checks {{$short_seen == 1} "short_inputs high during the search"} \
            {{abs($trim_code) <= 1} "the core's offset ignored"}
    } else {
        lappend checks {{$short_seen == 0} "short_inputs low"} \
            {{abs($trim_code) >= 4} "the core's offset found"}
    }
    lappend cases [list select_${mode}_core benches/powerup.sp typical $params $checks 45]
}
