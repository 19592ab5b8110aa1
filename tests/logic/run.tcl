#!/usr/bin/env tclsh
# Logic bench and reset test of hanvex_cal, in Icarus

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set build [file normalize $env(SIGNOFF_DIR)]
} else {
    set build [file join $root build logic]
}
file mkdir $build

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

# Run a command, keep its output, and stop on a non-zero exit status
proc run {log args} {
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS" || $code eq "CHILDKILLED" || $code eq "POSIX"} {
            puts $output
            fail "[file tail [lindex $args 0]] failed ([dict get $options -errorcode])"
        }
    }
    set channel [open $log w]
    puts $channel $output
    close $channel
    return $output
}

set rtl [file join $root rtl hanvex_cal.sv]
set benches {
    hanvex_cal_tb       failures
    hanvex_cal_reset_tb x_outputs
}

set figures {}
foreach {bench figure} $benches {
    set source [file join $root tests logic $bench.sv]
    set image [file join $build $bench.vvp]
    file delete -force $image
    run [file join $build $bench.compile.log] iverilog -g2012 -o $image $source $rtl
    if {![file exists $image]} {
        fail "iverilog wrote no $image"
    }
    set output [run [file join $build $bench.log] vvp -n $image]

    set value ""
    foreach line [split $output \n] {
        if {[regexp "^$figure = (\[0-9\]+)\$" $line -> number]} {
            set value $number
        } elseif {[string match "*\$finish called*" $line]} {
            continue
        } elseif {$line ne ""} {
            puts $line
        }
    }
    if {$value eq ""} {
        fail "$bench printed no '$figure = N' line"
    }
    lappend figures "$figure = $value"
}

foreach line $figures {
    puts $line
}
