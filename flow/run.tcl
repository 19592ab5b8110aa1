#!/usr/bin/env tclsh
# hanvex_cal through the stock OpenROAD flow for ihp-sg13g2

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    puts stderr "run.tcl: FLOW_HOME is not set to the OpenROAD flow"
    exit 1
}
file mkdir $work

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc run {log args} {
    set status [catch {exec {*}$args >& $log} result options]
    if {$status} {
        set channel [open $log]
        set lines [split [read $channel] \n]
        close $channel
        puts [join [lrange $lines end-30 end] \n]
        fail "[lindex $args 0] failed, see $log"
    }
}

# Flow
set env(HANVEX_ROOT) $root
set env(WORK_HOME) $work
if {![info exists env(NUM_CORES)]} {
    set env(NUM_CORES) 2
}
set make_args [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
                   WORK_HOME=$work]
run [file join $work clean.log] {*}$make_args clean_all
run [file join $work flow.log] {*}$make_args finish

set results [file join $work results ihp-sg13g2 hanvex_cal base]
foreach name {6_final.odb 6_final.spef 6_final.gds} {
    if {![file exists [file join $results $name]]} {
        fail "the flow wrote no $name"
    }
}

# Route violations: the detailed router's DRC count plus antenna nets
set metrics [file join $work logs ihp-sg13g2 hanvex_cal base 5_2_route.json]
if {![file exists $metrics]} {
    fail "no $metrics"
}
set channel [open $metrics]
set text [read $channel]
close $channel
set violations 0
foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
    if {![regexp "\"$key\": *(\[0-9\]+)" $text -> count]} {
        fail "no $key in $metrics"
    }
    incr violations $count
}

# Slack at each corner, one sta run each, from the final layout
set figures [list "route_violations = $violations"]
foreach corner {slow fast} {
    set env(HANVEX_CORNER) $corner
    set env(HANVEX_RESULTS) $results
    set log [file join $work sta_$corner.log]
    run $log openroad -exit -no_init [file join $root flow slack.tcl]
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack = (\[-0-9.eE+\]+)\$" $text -> slack]} {
            fail "no $check slack in $log"
        }
        lappend figures "${check}_${corner}_ns = $slack"
    }
}

foreach line $figures {
    puts $line
}
