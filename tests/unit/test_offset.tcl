# Unit tests of tools/offset.tcl

source [file join [file dirname [info script]] harness.tcl]

# Ramp with +0.3 at code 5 and -0.9 at code 6: the crossing is at 5 + 0.3 / 1.2 = 5.25,
# so with 0.5 mV steps the input error is -5.25 * 0.5 = -2.625 mV.
# A midpoint answer (5.5) would be off by 4.8%, so the 1% checks catch interpolation errors too.
set ramp_code 5.25
set ramp_mv -2.625

# Rail-to-rail decisions, low up to code -8 and high from -7: crossing -7.5, error +3.75 mV.
set rail_code -7.5
set rail_mv 3.75

foreach name {ramp_up ramp_down} {
    test $name [string map [list NAME $name] {
        set result [run_tool offset [case offset_NAME.dat]]
        assert_close [figure $result crossing_code] $::ramp_code 1e-6
        assert_close [figure $result offset_mv] $::ramp_mv 1e-6
    }]
}

foreach name {rail_up rail_down} {
    test $name [string map [list NAME $name] {
        set result [run_tool offset [case offset_NAME.dat]]
        assert_close [figure $result crossing_code] $::rail_code 1e-6
        assert_close [figure $result offset_mv] $::rail_mv 1e-6
    }]
}

test lsb_argument {
    set result [run_tool offset [case offset_ramp_up.dat] 1.0]
    assert_close [figure $result offset_mv] [expr {2 * $::ramp_mv}] 1e-6
    assert_close [figure $result crossing_code] $::ramp_code 1e-6
}

test factor_of_two_rejected {
    set result [run_tool offset [case offset_ramp_double.dat]]
    set offset [figure $result offset_mv]
    assert_close $offset [expr {2 * $::ramp_mv}] 1e-6
    assert_rejected {assert_close $offset $::ramp_mv 0.01}
}

test sign_swap_rejected {
    set offset [figure [run_tool offset [case offset_rail_up.dat]] offset_mv]
    assert_rejected {assert_close $offset [expr {-$::rail_mv}] 0.01}
}

# Zeros at codes 3 and 4 between +0.4 and -0.4 put the crossing at 3.5.
test zero_run {
    set result [run_tool offset [case offset_zero_run.dat]]
    assert_close [figure $result crossing_code] 3.5 1e-6
    assert_close [figure $result offset_mv] -1.75 1e-6
}

# Failures
foreach {name pattern} {
    missing.dat        {no such file}
    empty.dat          {no data}
    garbled.dat        {line 3: '0,3' is not a number}
    fraction_code.dat  {line 2: code '-1.5' is not an integer}
    out_of_range.dat   {line 3: code 32 is outside -32..31}
    repeated_code.dat  {line 3: code 1 appears twice}
    three_columns.dat  {line 1: expected code and value}
    one_point.dat      {one point}
    no_change.dat      {never changes sign}
    two_changes.dat    {changes sign 2 times}
} {
    test fails_[file rootname $name] [string map [list NAME $name PATTERN [list $pattern]] {
        assert_fails [run_tool offset [case offset_NAME]] PATTERN
    }]
}

test fails_on_bad_lsb {
    assert_fails [run_tool offset [case offset_ramp_up.dat] -0.5] {LSB_MV '-0.5' is not a positive number}
}

test fails_without_file {
    assert_fails [run_tool offset] {usage}
}
