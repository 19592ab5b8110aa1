# Unit tests of tools/crossover.tcl

source [file join [file dirname [info script]] harness.tcl]

# Zero current up to 40 C, then 0.4 nA/K: 0 at 40 C and 2 nA at 45 C, so 1 nA at 42.5 C.
# Taking the first point above 1 nA instead would give 45.
test two_halves {
    set result [run_tool crossover [case crossover_cold.dat] [case crossover_hot.dat]]
    assert_close [figure $result crossover_c] 42.5 1e-6
}

test halves_in_either_order {
    set result [run_tool crossover [case crossover_hot.dat] [case crossover_cold.dat]]
    assert_close [figure $result crossover_c] 42.5 1e-6
}

test sample_point_rejected {
    set crossover [figure [run_tool crossover [case crossover_cold.dat] [case crossover_hot.dat]] crossover_c]
    assert_rejected {assert_close $crossover 45 0.01}
}

# 0.4 nA at 0 C and 1.4 nA at 5 C, so 1 nA at 3 C, in the cold half
test crossing_in_the_cold_half {
    set result [run_tool crossover [case crossover_early_cold.dat] [case crossover_early_hot.dat]]
    assert_close [figure $result crossover_c] 3.0 1e-6
}

test above_at_the_coldest_point {
    set result [run_tool crossover [case crossover_always.dat]]
    assert_close [figure $result crossover_c] -40.0 1e-6
    if {![string match "*note: *-40.0 C, the coldest point*" [dict get $result stdout]]} {
        error "no note on the coldest point: [dict get $result stdout]"
    }
}

test no_crossover_prints_no_figure {
    set result [run_tool crossover [case crossover_never.dat]]
    if {[dict get $result code] != 0} {
        error "exit [dict get $result code]: [dict get $result stderr]"
    }
    if {[regexp -line {^crossover_c = } [dict get $result stdout]]} {
        error "printed a crossover: [dict get $result stdout]"
    }
    if {![string match "*no crossover in the sweep*" [dict get $result stdout]]} {
        error "no note: [dict get $result stdout]"
    }
}

# Failures
foreach {name pattern} {
    missing.dat        {no such file}
    empty.dat          {no data}
    garbled.dat        {line 2: '1.0e-O9' is not a number}
    three_columns.dat  {line 1: expected temperature and current}
    one_point.dat      {1 temperature, at least 2 needed}
} {
    test fails_[file rootname $name] [string map [list NAME $name PATTERN [list $pattern]] {
        assert_fails [run_tool crossover [case crossover_NAME]] PATTERN
    }]
}

test fails_when_the_halves_disagree {
    assert_fails [run_tool crossover [case crossover_cold.dat] [case crossover_disagree.dat]] {at 25.0 C the sweeps disagree}
}

test fails_without_files {
    assert_fails [run_tool crossover] {usage}
}
