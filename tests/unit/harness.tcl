# Shared helpers for the unit tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]

# Each test prints one result line, which run.tcl counts.
proc test {name body} {
    if {[catch {uplevel #0 $body} message]} {
        puts "fail $name: [lindex [split $message \n] 0]"
    } else {
        puts "pass $name"
    }
}

proc case {name} {
    file join $::cases $name
}

# Run tools/NAME.tcl in its own tclsh
proc run_tool {tool args} {
    set script [file join $::root tools $tool.tcl]
    lassign [chan pipe] out_reader out_writer
    lassign [chan pipe] error_reader error_writer
    set status [catch {exec [info nameofexecutable] $script {*}$args >@ $out_writer 2>@ $error_writer} message options]
    close $out_writer
    close $error_writer
    set stdout [read $out_reader]
    set stderr [read $error_reader]
    close $out_reader
    close $error_reader
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error "$tool did not run: $message"
        }
        set code [lindex $error_code 2]
    }
    dict create code $code stdout [string trim $stdout] stderr [string trim $stderr]
}

proc figure {result name} {
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result stderr]"
    }
    set lines [regexp -all -inline -line "^$name = \\S+\$" [dict get $result stdout]]
    if {[llength $lines] != 1} {
        error "expected one '$name = X' line, got [llength $lines]"
    }
    set value [lindex [split [lindex $lines 0]] 2]
    if {![string is double -strict $value]} {
        error "$name = $value is not a number"
    }
    return $value
}

proc assert_close {actual expected tolerance} {
    if {abs($actual - $expected) > $tolerance * abs($expected)} {
        error "got $actual, expected $expected within [format %g [expr {$tolerance * 100}]]%"
    }
}

proc assert_rejected {script} {
    if {![catch {uplevel 1 $script}]} {
        error "the check accepted what it must reject: $script"
    }
}

# A failure must exit 1 with one line on stderr that matches pattern
proc assert_fails {result pattern} {
    if {[dict get $result code] != 1} {
        error "exit code [dict get $result code], expected 1"
    }
    if {[string trim [dict get $result stdout]] ne ""} {
        error "printed figures on failure: [dict get $result stdout]"
    }
    set message [dict get $result stderr]
    if {[llength [split $message \n]] != 1 || ![regexp -nocase -- $pattern $message]} {
        error "message '$message' does not match '$pattern'"
    }
}
