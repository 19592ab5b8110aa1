#!/usr/bin/env tclsh
# Block benches at their corners, four at a time, judged against tests/blocks/cases.tcl

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set build [file join $root build blocks]
file delete -force $build
file mkdir $build
set pdk /opt/pdk/ihp-sg13g2
if {[info exists env(PDK_ROOT)]} {
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
}
set models [file join $pdk libs.tech ngspice models]
set jobs 4
set minutes 15

source [file join $root tests blocks cases.tcl]

proc corner_lines {corner} {
    global models
    switch $corner {
        typical {set mos tt; set passive typ; set temp 27; set vdd 3.3; set vddd 1.2}
        slow {set mos ss; set passive wcs; set temp -40; set vdd 3.0; set vddd 1.08}
        fast {set mos ff; set passive bcs; set temp 85; set vdd 3.6; set vddd 1.32}
        default {error "unknown corner $corner"}
    }
    set lines {}
    lappend lines ".lib $models/cornerMOSlv.lib mos_$mos"
    lappend lines ".lib $models/cornerMOShv.lib mos_$mos"
    lappend lines ".lib $models/cornerRES.lib res_$passive"
    lappend lines ".lib $models/cornerCAP.lib cap_$passive"
    lappend lines ".lib $models/cornerHBT.lib hbt_$passive"
    lappend lines ".option method=gear reltol=1e-4 rshunt=1e12"
    lappend lines ".temp $temp"
    return [list $lines $vdd $vddd]
}

# Deck with the corner's models, the cell netlists and the case's parameters ahead of its body
proc write_deck {name deck corner params} {
    global root build
    lassign [corner_lines $corner] lines vdd vddd
    set channel [open [file join $root $deck]]
    set body [split [read $channel] \n]
    close $channel
    set folder [file join $build $name]
    file mkdir $folder
    set out [open [file join $folder run.sp] w]
    puts $out [lindex $body 0]
    foreach line $lines {puts $out $line}
    foreach netlist [lsort [glob -directory [file join $root build cells] *.spice]] {
        puts $out ".include $netlist"
    }
    set values [dict create vdd $vdd vddd $vddd]
    if {[string match "tests/blocks/ota_trim_latch.sp" $deck]} {
        dict set values vddd $vdd
    }
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\s*\.include\s+build/cells/} $line]} continue
        if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} continue
        if {[regexp -nocase {^\s*\.option\s} $line]} continue
        if {[regexp {^\s*let\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> key] && [dict exists $params $key]} {
            puts $out "let $key = [dict get $params $key]"
            continue
        }
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            dict for {key value} $values {puts $out ".param $key=$value"}
        }
        puts $out $line
    }
    close $out
    set init [open [file join $folder .spiceinit] w]
    set kit [open [file join [file dirname $::models] .spiceinit]]
    puts $init [read $kit]
    close $kit
    puts $init "set num_threads=1"
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init
    return $folder
}

proc start {folder} {
    global env minutes
    set env(PDK) ihp-sg13g2
    exec sh -c "cd '$folder' && timeout [expr {$minutes*60}] ngspice -b run.sp >run.log 2>&1; echo \$? >rc" &
}

proc figures {folder} {
    set values [dict create]
    set channel [open [file join $folder run.log]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $channel
    return $values
}

# queue every case
set queue {}
foreach case $cases {
    lassign $case name deck corner params checks
    lappend queue [list $name [write_deck $name $deck $corner $params] $checks]
}
set running {}
set finished {}
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        set item [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start [lindex $item 1]
        lappend running $item
    }
    after 1000
    set still {}
    foreach item $running {
        if {[file exists [file join [lindex $item 1] rc]]} {
            lappend finished $item
        } else {
            lappend still $item
        }
    }
    set running $still
}

# judge
set passed 0
set failed 0
set missed 0
foreach item [lsort -index 0 $finished] {
    lassign $item name folder checks
    set channel [open [file join $folder rc]]
    set rc [string trim [read $channel]]
    close $channel
    set values [figures $folder]
    set problems {}
    if {$rc ne "0"} {lappend problems "ngspice exit $rc"}
    foreach check $checks {
        lassign $check expression label
        set missing {}
        foreach key [regexp -all -inline {\$[A-Za-z_][A-Za-z0-9_]*} $expression] {
            set key [string range $key 1 end]
            if {![dict exists $values $key]} {lappend missing $key}
        }
        if {[llength $missing]} {
            lappend problems "$label: no figure [join $missing {, }]"
            continue
        }
        set ok [dict with values {expr $expression}]
        if {!$ok} {lappend problems "$label: [subst -nocommands [regsub -all {\$([A-Za-z_][A-Za-z0-9_]*)} $expression {[dict get $values \1]}]]"}
    }
    set shown {}
    dict for {key value} $values {lappend shown "$key=$value"}
    if {![llength $problems]} {
        incr passed
        puts "pass $name: [join $shown {, }]"
    } elseif {[dict exists $listed_misses $name]} {
        incr missed
        puts "listed miss $name ([dict get $listed_misses $name]): [join $problems {; }]"
    } else {
        incr failed
        puts "FAIL $name: [join $problems {; }] ([file join $folder run.log])"
    }
}
foreach name [dict keys $listed_misses] {
    if {[lsearch -index 0 $finished $name] < 0} {
        puts "FAIL listed miss $name has no case"
        incr failed
    }
}
puts "blocks: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
