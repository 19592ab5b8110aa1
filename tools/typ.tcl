#!/usr/bin/env tclsh
# make typ: the whole circuit at the typical corner and one temperature, through the powerup bench

source [file join [file dirname [file normalize [info script]]] figures.tcl]

set temperature [expr {$argc ? [lindex $argv 0] : 27}]
if {![string is double -strict $temperature]} {
    puts stderr "typ: temperature '$temperature' is not a number"
    exit 1
}
set command [list signoff sim signoff/hanvex.toml powerup --corner typical --at temp=$temperature --out build/typ]
# signoff sim exits non-zero when a row is missed, which is not a failure of this target
catch {exec {*}$command 2>@1} output

set figures [sim_figures $output]
set missing [missing_figures $figures {vref_v trim_code ready_us cal_done_seen ibn0_ua ibn1_ua ibn2_ua ibn3_ua ibp0_ua ibp1_ua}]
if {[llength $missing]} {
    puts $output
    puts stderr "typ: the powerup run printed no [join $missing {, }]"
    exit 1
}
dict with figures {
    if {$cal_done_seen} {
        puts [format "typical, %s C: VREF %.4f V, trim code %d, calibrated after %.1f us" \
            $temperature $vref_v [expr {round($trim_code)}] $ready_us]
    } else {
        puts [format "typical, %s C: VREF %.4f V, trim code %d, CAL_DONE not yet high at 200 us" \
            $temperature $vref_v [expr {round($trim_code)}]]
    }
    puts [format "sinks IBN0..3: %.3f %.3f %.3f %.3f uA" $ibn0_ua $ibn1_ua $ibn2_ua $ibn3_ua]
    puts [format "sources IBP0..1: %.3f %.3f uA" $ibp0_ua $ibp1_ua]
}
