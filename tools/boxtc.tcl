#!/usr/bin/env tclsh
# Box-method temperature coefficient of VREF from an ngspice wrdata table

proc fail {message} {
    puts stderr "boxtc: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text
}

# Every FILE given is pooled, so a sweep run in two halves reads as one.
if {[llength $argv] >= 1} {
    set paths $argv
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set paths [list [file join $env(SIGNOFF_DIR) tc.dat]]
} else {
    fail "no FILE given and SIGNOFF_DIR is not set"
}

# Read temperature and value
# wrdata repeats the sweep column before every further vector, so only the first pair is used.
set temperatures {}
set values {}
foreach path $paths {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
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
        if {[llength $fields] < 2} {
            fail "$path line $number: expected temperature and value, got '[string trim $line]'"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $number: '$field' is not a number"
            }
        }
        lappend temperatures [expr {double([lindex $fields 0])}]
        lappend values [expr {double([lindex $fields 1])}]
        incr found
    }
    if {$found == 0} {
        fail "$path: no data"
    }
}
set path [join $paths {, }]

set count [llength $values]
if {$count < 3} {
    fail "$path: $count points, at least 3 needed"
}

# Box figures
set t_min [tcl::mathfunc::min {*}$temperatures]
set t_max [tcl::mathfunc::max {*}$temperatures]
set v_min [tcl::mathfunc::min {*}$values]
set v_max [tcl::mathfunc::max {*}$values]
set v_mean [expr {[tcl::mathop::+ {*}$values] / $count}]

if {$t_max - $t_min <= 0.0} {
    fail "$path: temperature span is zero"
}
if {$v_mean <= 0.0} {
    fail "$path: mean value $v_mean is not positive"
}

set tc [expr {($v_max - $v_min) / ($v_mean * ($t_max - $t_min)) * 1e6}]

puts [format "tc_ppm = %.6g" $tc]
puts [format "vref_min_v = %.9g" $v_min]
puts [format "vref_max_v = %.9g" $v_max]
