# Unit tests of tools/figures.tcl, which reads a signoff sim summary line

source [file join [file dirname [info script]] harness.tcl]
source [file join $root tools figures.tcl]

set summary "tc typical: trim_code=-1, vref_cal_v=0.99957, tc_ppm=5.6423, vref_min_v=1.0004"

test reads_every_pair {
    set figures [sim_figures $summary]
    if {[dict get $figures trim_code] != -1 || [dict get $figures tc_ppm] != 5.6423} {
        error "read $figures"
    }
}

test exponent_kept {
    set figures [sim_figures "iq typical: supply=-3.7848e-05, iq_ua=27.556"]
    if {[dict get $figures supply] != -3.7848e-05} {
        error "read [dict get $figures supply]"
    }
}

test missing_named {
    set missing [missing_figures [sim_figures $summary] {trim_code crossover_c tc_ppm}]
    if {$missing ne "crossover_c"} {
        error "missing: $missing"
    }
}

test garbled_line_gives_nothing {
    set missing [missing_figures [sim_figures "tc typical: trim_code=, tc_ppm=n/a"] {trim_code tc_ppm}]
    if {$missing ne "trim_code tc_ppm"} {
        error "missing: $missing"
    }
}
