#!/usr/bin/env tclsh
# Ratio of each string of res_array to R1, from the ratio deck's run.log, against the strings' lengths in short segments

source [file join [file dirname [info script]] .. cells res_array_table.tcl]

set log [file join $env(SIGNOFF_DIR) run.log]
set channel [open $log]
set text [read $channel]
close $channel

foreach {name top bottom long short role} $strings {
    set key [string tolower $name]_kohm
    if {![regexp -line "^$key = (\\S+)\$" $text -> value] || ![string is double -strict $value] || $value <= 0} {
        puts stderr "no positive $key in $log"
        exit 1
    }
    set ohms($name) $value
    set count($name) [string_units $long $short]
}

foreach name [array names ohms] {
    if {$name eq "R1"} {
        continue
    }
    set measured [expr {$ohms($name) / $ohms(R1)}]
    set drawn [expr {double($count($name)) / $count(R1)}]
    puts "[string tolower $name]_r1 = $measured"
    puts "[string tolower $name]_r1_err_pct = [expr {100 * ($measured / $drawn - 1)}]"
}
