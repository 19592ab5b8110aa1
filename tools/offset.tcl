#!/usr/bin/env tclsh
# Input error at the trim code where the latch decision changes sign

proc fail {message} {
    puts stderr "offset: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

proc sign {value} {
    expr {$value > 0.0 ? 1 : ($value < 0.0 ? -1 : 0)}
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh tools/offset.tcl FILE ?LSB_MV?"
}
set path [lindex $argv 0]
set lsb_mv 0.5
if {[llength $argv] == 2} {
    set lsb_mv [lindex $argv 1]
    if {![is_number $lsb_mv] || $lsb_mv <= 0.0} {
        fail "LSB_MV '$lsb_mv' is not a positive number"
    }
}

if {![file isfile $path]} {
    fail "$path: no such file"
}
if {[catch {open $path r} channel]} {
    fail "$path: $channel"
}
set text [read $channel]
close $channel

# Read code and decision
# Codes written by wrdata come out as floats (5.00000000e+00), so any number with an integral value is taken.
set points {}
set seen [dict create]
set number 0
foreach line [split $text \n] {
    incr number
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] == 0} {
        continue
    }
    if {[llength $fields] != 2} {
        fail "$path line $number: expected code and value, got '[string trim $line]'"
    }
    lassign $fields code value
    foreach field $fields {
        if {![is_number $field]} {
            fail "$path line $number: '$field' is not a number"
        }
    }
    if {double($code) != round(double($code))} {
        fail "$path line $number: code '$code' is not an integer"
    }
    set code [expr {int(round(double($code)))}]
    if {$code < -32 || $code > 31} {
        fail "$path line $number: code $code is outside -32..31"
    }
    if {[dict exists $seen $code]} {
        fail "$path line $number: code $code appears twice"
    }
    dict set seen $code 1
    lappend points [list $code [expr {double($value)}]]
}

if {[llength $points] == 0} {
    fail "$path: no data"
}
if {[llength $points] < 2} {
    fail "$path: one point, at least 2 needed"
}

# Find the sign change
# A value of exactly zero carries no decision, so the change is sought between nonzero values and
# a run of zeros between them puts the crossing at the middle of that run.
set points [lsort -integer -index 0 $points]
set decided {}
foreach point $points {
    if {[sign [lindex $point 1]] != 0} {
        lappend decided $point
    }
}

set changes {}
for {set index 1} {$index < [llength $decided]} {incr index} {
    set before [lindex $decided [expr {$index - 1}]]
    set after [lindex $decided $index]
    if {[sign [lindex $before 1]] != [sign [lindex $after 1]]} {
        lappend changes [list $before $after]
    }
}

if {[llength $changes] == 0} {
    fail "$path: the decision never changes sign"
}
if {[llength $changes] > 1} {
    fail "$path: the decision changes sign [llength $changes] times"
}

# Interpolate the crossing
lassign [lindex $changes 0] before after
lassign $before code_low value_low
lassign $after code_high value_high
set zeros {}
foreach point $points {
    set code [lindex $point 0]
    if {$code > $code_low && $code < $code_high} {
        lappend zeros $code
    }
}
if {[llength $zeros] > 0} {
    set crossing [expr {([lindex $zeros 0] + [lindex $zeros end]) / 2.0}]
} else {
    set crossing [expr {$code_low + ($code_high - $code_low) * $value_low / ($value_low - $value_high)}]
}

puts [format "offset_mv = %.6g" [expr {0.0 - $crossing * $lsb_mv}]]
puts [format "crossing_code = %.6g" $crossing]
