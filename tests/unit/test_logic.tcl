# The calibration logic's bench and reset test in Icarus

source [file join [file dirname [info script]] harness.tcl]

set env(SIGNOFF_DIR) [file join $::root build unit logic]
set status [catch {exec [info nameofexecutable] [file join $::root tests logic run.tcl] 2>@1} output]
set figures [dict create]
foreach line [split $output \n] {
    if {[regexp {^(failures|x_outputs) = ([0-9]+)$} $line -> key value]} {
        dict set figures $key $value
    }
}

test logic_runs {
    if {$status} {error "tests/logic/run.tcl failed: [lindex [split $output \n] end]"}
}
test logic_bench_no_failures {
    if {![dict exists $figures failures]} {error "no failures line"}
    if {[dict get $figures failures] != 0} {error "[dict get $figures failures] failures"}
}
test logic_reset_no_unknown_outputs {
    if {![dict exists $figures x_outputs]} {error "no x_outputs line"}
    if {[dict get $figures x_outputs] != 0} {error "[dict get $figures x_outputs] unknown outputs"}
}
