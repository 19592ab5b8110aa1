# Run every tests/unit/test_*.tcl in its own tclsh and total the results

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]
set limit_seconds 600
set passed 0
set failed 0

foreach path [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    set file [file tail $path]
    set status [catch {exec timeout $limit_seconds $tclsh $path 2>@1} output options]
    set count 0
    foreach line [split $output \n] {
        if {[regexp {^pass } $line]} {
            incr passed
            incr count
        } elseif {[regexp {^fail (.*)$} $line -> detail]} {
            incr failed
            incr count
            puts "FAIL $file: $detail"
        }
    }

    # A file that crashed, hung or reported nothing counts as one more failure.
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] eq "CHILDSTATUS" && [lindex $error_code 2] == 124} {
            set reason "timed out after $limit_seconds s"
        } else {
            regsub {\n?child process exited abnormally$} $output {} output
            set reason [lindex [split [string trim $output] \n] 0]
        }
        incr failed
        puts "FAIL $file: did not finish ($reason)"
    } elseif {$count == 0} {
        incr failed
        puts "FAIL $file: reported no results"
    }
}

if {$passed + $failed == 0} {
    incr failed
    puts "FAIL no test_*.tcl files in $here"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
