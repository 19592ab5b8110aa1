#!/usr/bin/env tclsh
# T·lnT crossover: the lowest temperature at which the current through R3 exceeds 1 nA

set threshold 1e-9

proc fail {message} {
    puts stderr "crossover: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

if {[llength $argv] == 0} {
    fail "usage: FILE ... (temperature and current, as written by wrdata)"
}

# Every file is pooled, so a sweep run in two halves reads as one
set points {}
foreach path $argv {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set number 0
    set found 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            fail "$path line $number: expected temperature and current, got '[string trim $line]'"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $number: '$field' is not a number"
            }
        }
        lappend points [list [expr {double([lindex $fields 0])}] [expr {double([lindex $fields 1])}]]
        incr found
    }
    if {$found == 0} {
        fail "$path: no data"
    }
}

# Both halves hold the starting temperature, so repeated temperatures must agree
set points [lsort -real -index 0 $points]
set unique {}
foreach point $points {
    lassign $point temperature current
    if {[llength $unique] && [lindex $unique end 0] == $temperature} {
        set before [lindex $unique end 1]
        if {abs($before - $current) > 0.01 * max(abs($before), abs($current)) + 0.1 * $threshold} {
            fail "at $temperature C the sweeps disagree: $before A against $current A"
        }
        continue
    }
    lappend unique $point
}
if {[llength $unique] < 2} {
    fail "[llength $unique] temperature, at least 2 needed"
}

# first point above the threshold, interpolated against the one below it
set previous {}
foreach point $unique {
    lassign $point temperature current
    if {$current > $threshold} {
        if {[llength $previous] == 0} {
            puts "note: the current is above [format %g $threshold] A already at $temperature C, the coldest point of the sweep"
            puts [format "crossover_c = %.6g" $temperature]
        } else {
            lassign $previous cold cold_current
            set crossover [expr {$cold + ($threshold - $cold_current) / ($current - $cold_current) * ($temperature - $cold)}]
            puts [format "crossover_c = %.6g" $crossover]
        }
        exit 0
    }
    set previous $point
}
puts "note: the current stays below [format %g $threshold] A up to [lindex $unique end 0] C, so there is no crossover in the sweep"
