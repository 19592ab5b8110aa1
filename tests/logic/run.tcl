#!/usr/bin/env tclsh
# Logic bench of hanvex_cal around the real-number model at each corner's fit, and its reset test, in Icarus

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

# Compile and run one bench; print its other lines and return the value of its figure
proc simulate {name figure sources defines} {
    global build
    set image [file join $build $name.vvp]
    file delete -force $image
    set options {}
    foreach define $defines {
        lappend options -D$define
    }
    run [file join $build $name.compile.log] iverilog -g2012 {*}$options -o $image {*}$sources
    if {![file exists $image]} {
        fail "iverilog wrote no $image"
    }
    set output [run [file join $build $name.log] vvp -n $image]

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
        fail "$name printed no '$figure = N' line"
    }
    return $value
}

set rtl [file join $root rtl hanvex_cal.sv]
set model [file join $root rtl hanvex_model.sv]

# Corners of the specification: temperature, VDD and VDDD, each with the model's fit that
# make model_fits keeps in tests/cases
set corners {
    typical  27 3.3 1.2
    slow    -40 3.0 1.08
    fast     85 3.6 1.32
}

set failures 0
foreach {corner temperature supply logic_supply} $corners {
    set fit [file join $root tests cases model_fit_$corner.svh]
    if {![file isfile $fit]} {
        fail "$fit: no such file; make model_fits writes it"
    }
    puts "== $corner"
    set defines [list "MODEL_FIT=\"$fit\"" CORNER_TEMP=$temperature SUPPLY=$supply VDDD_SUPPLY=$logic_supply]
    incr failures [simulate hanvex_cal_tb_$corner failures \
        [list [file join $root tests logic hanvex_cal_tb.sv] $model $rtl] $defines]
}

set unknown [simulate hanvex_cal_reset_tb x_outputs [list [file join $root tests logic hanvex_cal_reset_tb.sv] $rtl] {}]

puts "failures = $failures"
puts "x_outputs = $unknown"
