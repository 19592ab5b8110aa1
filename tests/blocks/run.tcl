#!/usr/bin/env tclsh
# Block benches at their corners, judged against tests/cases/blocks.tcl or the file after -cases

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
set cases_file [file join $root tests cases blocks.tcl]
if {[lindex $argv 0] eq "-cases"} {
    set cases_file [file normalize [lindex $argv 1]]
    set argv [lrange $argv 2 end]
}
if {![file readable $cases_file]} {
    puts "no cases file $cases_file"
    exit 1
}
set build [file join $root build [file rootname [file tail $cases_file]]]
# only the folders of the cases run are replaced, so that runs of disjoint case patterns can share
# the build folder (and borrow each other's figures)
file mkdir $build
set pdk /opt/pdk/ihp-sg13g2
if {[info exists env(PDK_ROOT)]} {
    set pdk [file join $env(PDK_ROOT) ihp-sg13g2]
}
set models [file join $pdk libs.tech ngspice models]
# runs at once, one a processor unless JOBS says otherwise (each ngspice runs one thread), and
# case names picked by glob patterns on the command line
if {[catch {exec getconf _NPROCESSORS_ONLN} jobs] || ![string is integer -strict $jobs] || $jobs < 1} {
    set jobs 4
}
if {[info exists env(JOBS)]} {
    set jobs $env(JOBS)
}
set minutes 15

source $cases_file
if {[llength $argv]} {
    set picked {}
    foreach case $cases {
        foreach pattern $argv {
            if {[string match $pattern [lindex $case 0]]} {
                lappend picked $case
                break
            }
        }
    }
    set cases $picked
    dict for {name reason} $listed_misses {
        if {[lsearch -index 0 $cases $name] < 0} {dict unset listed_misses $name}
    }
}

# the three corners, then the crossings of the ranges
proc corner_lines {corner} {
    global models
    switch $corner {
        typical {set mos tt; set passive typ; set temp 27; set vdd 3.3; set vddd 1.2}
        slow {set mos ss; set passive wcs; set temp -40; set vdd 3.0; set vddd 1.08}
        fast {set mos ff; set passive bcs; set temp 85; set vdd 3.6; set vddd 1.32}
        slow_cold_high {set mos ss; set passive wcs; set temp -40; set vdd 3.6; set vddd 1.32}
        fast_hot_low {set mos ff; set passive bcs; set temp 85; set vdd 3.0; set vddd 1.08}
        typical_cold {set mos tt; set passive typ; set temp -40; set vdd 3.3; set vddd 1.2}
        ss_bcs {set mos ss; set passive bcs; set temp 27; set vdd 3.3; set vddd 1.2}
        ff_wcs {set mos ff; set passive wcs; set temp 27; set vdd 3.3; set vddd 1.2}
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

proc file_lines {path} {
    global root
    set channel [open [file join $root $path]]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return $lines
}

# what a replacement line stands for: a .param or let of that name, or a netlist element
proc line_name {line in_control} {
    if {[regexp -nocase {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> key]} {
        return ".param [string tolower $key]"
    }
    if {[regexp {^\s*let\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> key]} {
        return "let $key"
    }
    if {!$in_control && [regexp {^\s*([A-Za-z][^\s]*)\s} $line -> key]} {
        return [string tolower $key]
    }
    return ""
}

# A case's value replaces the deck's `let NAME =` line of that name. Its parameter replace names a
# file whose lines each replace the deck's line of the same name (a .param, a let or a netlist
# element), and setup and report name ngspice scripts whose lines go right after .control and
# right before .endc.
proc write_deck {name deck corner params} {
    global root build
    lassign [corner_lines $corner] lines vdd vddd
    set body [file_lines $deck]
    set setup {}
    set report {}
    set replacements [dict create]
    if {[dict exists $params setup]} {
        foreach path [dict get $params setup] {lappend setup {*}[file_lines $path]}
    }
    if {[dict exists $params report]} {
        foreach path [dict get $params report] {lappend report {*}[file_lines $path]}
    }
    if {[dict exists $params replace]} {
        foreach line [file_lines [dict get $params replace]] {
            if {[regexp {^\s*(\*|$)} $line]} continue
            set key [line_name $line 0]
            if {$key eq "" || [regexp {^\s*\+} $line]} {error "$name: cannot place the line '$line'"}
            dict set replacements $key $line
        }
    }
    set folder [file join $build $name]
    file delete -force $folder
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
    set in_control 0
    set used {}
    foreach line [lrange $body 1 end] {
        if {[regexp -nocase {^\s*\.control\s*$} $line]} {
            puts $out $line
            set in_control 1
            set body_lines $setup
        } elseif {[regexp -nocase {^\s*\.endc\s*$} $line]} {
            set body_lines [concat $report [list $line]]
        } else {
            set body_lines [list $line]
        }
        foreach line $body_lines {
            set line [string map [list {$ROOT} $root] $line]
            if {[regexp -nocase {^\s*\.include\s+build/cells/} $line]} continue
            if {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} continue
            if {[regexp -nocase {^\s*\.option\s} $line]} continue
            set key [line_name $line $in_control]
            if {$key ne "" && [dict exists $replacements $key]} {
                set line [dict get $replacements $key]
                lappend used $key
            }
            if {[regexp {^\s*let\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> key] && [dict exists $params $key]} {
                set line "let $key = [dict get $params $key]"
            }
            if {[regexp -nocase {^\s*\.end\s*$} $line]} {
                dict for {key value} $values {puts $out ".param $key=$value"}
            }
            puts $out $line
            if {[regexp -nocase {^\s*\.endc\s*$} $line]} {set in_control 0}
        }
    }
    close $out
    foreach key [dict keys $replacements] {
        if {$key ni $used} {error "$name: no line '$key' in $deck to replace"}
    }
    set init [open [file join $folder .spiceinit] w]
    set kit [open [file join [file dirname $::models] .spiceinit]]
    puts $init [read $kit]
    close $kit
    puts $init "set num_threads=1"
    puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
    close $init
    return $folder
}

proc start {folder limit} {
    global env
    set env(PDK) ihp-sg13g2
    exec sh -c "cd '$folder' && timeout [expr {$limit*60}] ngspice -b run.sp >run.log 2>&1; echo \$? >rc" &
}

proc figures {folder} {
    set values [dict create]
    if {![file exists [file join $folder run.log]]} {return $values}
    set channel [open [file join $folder run.log]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $channel
    return $values
}

# queue every case, the longest first; a sixth element gives a case its own time limit in minutes
set queue {}
# With JUDGE=1 in the environment nothing is run: the cases' folders from earlier runs are judged
# again, for instance after runs of several case patterns.
set judge_only [expr {[info exists env(JUDGE)] && $env(JUDGE) eq "1"}]
set finished {}
foreach case $cases {
    lassign $case name deck corner params checks limit
    if {$limit eq ""} {set limit $minutes}
    if {$judge_only} {
        set folder [file join $build $name]
        lappend finished [list $name $folder $checks $limit $params -]
        continue
    }
    lappend queue [list $name [write_deck $name $deck $corner $params] $checks $limit $params]
}
set queue [lsort -integer -decreasing -index 3 $queue]
set running {}
set begun [clock seconds]
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        set item [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start [lindex $item 1] [lindex $item 3]
        lappend running [linsert $item end [clock seconds]]
    }
    after 1000
    set still {}
    foreach item $running {
        if {[file exists [file join [lindex $item 1] rc]]} {
            lset item 5 [expr {[clock seconds] - [lindex $item 5]}]
            lappend finished $item
        } else {
            lappend still $item
        }
    }
    set running $still
}

# judge; a listed miss excuses a figure outside its check, never a crash, a missing run or a
# missing figure; a case's parameter borrow lists {case figure name} to compare with another case's figure
set passed 0
set failed 0
set missed 0
foreach item [lsort -index 0 $finished] {
    lassign $item name folder checks limit params seconds
    set values [figures $folder]
    set problems {}
    set broken 0
    if {[file exists [file join $folder rc]]} {
        set channel [open [file join $folder rc]]
        set rc [string trim [read $channel]]
        close $channel
        if {$rc ne "0"} {
            lappend problems "ngspice exit $rc"
            set broken 1
        }
    } else {
        lappend problems "not run"
        set broken 1
    }
    if {[dict exists $params borrow]} {
        foreach borrowed [dict get $params borrow] {
            lassign $borrowed other figure key
            set other_values [figures [file join $build $other]]
            if {[dict exists $other_values $figure]} {
                dict set values $key [dict get $other_values $figure]
            }
        }
    }
    set mapping {}
    foreach key [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $values]] {
        lappend mapping "\$$key" [dict get $values $key]
    }
    foreach check $checks {
        lassign $check expression label
        set missing {}
        foreach key [regexp -all -inline {\$[A-Za-z_][A-Za-z0-9_]*} $expression] {
            set key [string range $key 1 end]
            if {![dict exists $values $key]} {lappend missing $key}
        }
        if {[llength $missing]} {
            lappend problems "$label: no figure [join $missing {, }]"
            set broken 1
            continue
        }
        set ok [dict with values {expr $expression}]
        if {!$ok} {lappend problems "$label: [string map $mapping $expression]"}
    }
    set shown {}
    dict for {key value} $values {lappend shown "$key=$value"}
    if {![llength $problems]} {
        incr passed
        puts "pass $name (${seconds} s): [join $shown {, }]"
    } elseif {!$broken && [dict exists $listed_misses $name]} {
        incr missed
        puts "listed miss $name (${seconds} s, [dict get $listed_misses $name]): [join $problems {; }]; [join $shown {, }]"
    } else {
        incr failed
        puts "FAIL $name (${seconds} s): [join $problems {; }]; [join $shown {, }] ([file join $folder run.log])"
    }
}
foreach name [dict keys $listed_misses] {
    if {[lsearch -index 0 $finished $name] < 0} {
        puts "FAIL listed miss $name has no case"
        incr failed
    }
}
puts "blocks: $passed passed, $failed failed, $missed listed misses in [expr {[clock seconds] - $begun}] s"
exit [expr {$failed > 0}]
