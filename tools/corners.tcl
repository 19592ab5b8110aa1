#!/usr/bin/env tclsh
# make corners: the tc bench at every corner, VREF before and after calibration and the box TC

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools figures.tcl]

set corners {typical slow fast}
set keys {vref_raw_v trim_code vref_cal_v tc_ppm crossover_c}

# one signoff sim a corner, all three at once
set channels {}
foreach corner $corners {
    set command [list signoff sim signoff/hanvex.toml tc --corner $corner --out build/corners/$corner]
    dict set channels $corner [open "|$command 2>@1" r]
}
set failed 0
set rows {}
foreach corner $corners {
    set channel [dict get $channels $corner]
    set output [read $channel]
    # signoff sim exits non-zero when a row is missed, which is not a failure of this target
    catch {close $channel}
    set figures [sim_figures $output]
    set missing [missing_figures $figures $keys]
    if {[llength $missing]} {
        puts $output
        puts stderr "corners: the tc run at $corner printed no [join $missing {, }]"
        set failed 1
        continue
    }
    dict with figures {
        lappend rows [format "| %-7s | %9.4f | %4d | %9.4f | %7.2f | %6.1f |" $corner $vref_raw_v \
            [expr {round($trim_code)}] $vref_cal_v $tc_ppm $crossover_c]
    }
}

puts "| corner  | VREF raw  | code | VREF cal  | box TC  | TlnT on |"
puts "|         | V         |      | V         | ppm/C   | C       |"
puts "|---------|-----------|------|-----------|---------|---------|"
foreach row $rows {
    puts $row
}
exit $failed
