# Unit tests of tools/boxtc.tcl

source [file join [file dirname [info script]] harness.tcl]

# Parabola V = 1 - 2e-6 (T - 22.5)^2 on T = -40..85 step 5 (26 points).
# Top at T = 20 and 25: 1 - 2e-6 * 6.25 = 0.9999875.
# Bottom at T = -40 and 85: 1 - 2e-6 * 3906.25 = 0.9921875.
# Mean of (T - 22.5)^2 = 2 * 6.25 * (1 + 9 + ... + 625) / 26 = 12.5 * 2925 / 26 = 1406.25,
# so the mean is 0.9971875 and TC = 0.0078 / (0.9971875 * 125) * 1e6 = 62.576 ppm/C.
set parabola_tc 62.575995
set parabola_min 0.9921875
set parabola_max 0.9999875

# The same with twice the curvature: 0.0156 / (0.994375 * 125) * 1e6 = 125.506 ppm/C.
set double_tc 125.505971

# Six unequal points with the top at -40 C and the bottom at 85 C.
# Sum 5.997, mean 0.9995, TC = 0.009 / (0.9995 * 125) * 1e6 = 72.036 ppm/C.
set lopsided_tc 72.036018

test parabola {
    set result [run_tool boxtc [case boxtc_parabola.dat]]
    assert_close [figure $result tc_ppm] $::parabola_tc 1e-5
    assert_close [figure $result vref_min_v] $::parabola_min 1e-7
    assert_close [figure $result vref_max_v] $::parabola_max 1e-7
}

test parabola_from_signoff_dir {
    set ::env(SIGNOFF_DIR) [case boxtc_signoff_dir]
    set result [run_tool boxtc]
    unset ::env(SIGNOFF_DIR)
    assert_close [figure $result tc_ppm] $::parabola_tc 1e-5
}

test factor_of_two_rejected {
    set tc [figure [run_tool boxtc [case boxtc_parabola_double.dat]] tc_ppm]
    assert_close $tc $::double_tc 1e-5
    assert_rejected {assert_close $tc $::parabola_tc 0.01}
}

test half_rejected {
    set tc [figure [run_tool boxtc [case boxtc_parabola.dat]] tc_ppm]
    assert_rejected {assert_close $tc [expr {$::parabola_tc / 2}] 0.01}
}

foreach name {worst_first worst_last min_first min_last} {
    test lopsided_$name [string map [list NAME $name] {
        set result [run_tool boxtc [case boxtc_NAME.dat]]
        assert_close [figure $result tc_ppm] $::lopsided_tc 1e-5
        assert_close [figure $result vref_min_v] 0.9950 1e-7
        assert_close [figure $result vref_max_v] 1.0040 1e-7
    }]
}

# Failures
foreach {name pattern} {
    missing.dat     {no such file}
    empty.dat       {no data}
    garbled.dat     {line 3: 'l.0001' is not a number}
    nan.dat         {line 1: 'nan' is not a number}
    short_line.dat  {line 2: expected temperature and value}
    two_points.dat  {2 points, at least 3 needed}
    no_span.dat     {temperature span is zero}
    negative.dat    {not positive}
} {
    test fails_[file rootname $name] [string map [list NAME $name PATTERN [list $pattern]] {
        assert_fails [run_tool boxtc [case boxtc_NAME]] PATTERN
    }]
}

test fails_without_file_or_signoff_dir {
    unset -nocomplain ::env(SIGNOFF_DIR)
    assert_fails [run_tool boxtc] {SIGNOFF_DIR is not set}
}

test parabola_in_two_halves {
    set result [run_tool boxtc [case boxtc_parabola_cold.dat] [case boxtc_parabola_hot.dat]]
    assert_close [figure $result tc_ppm] $::parabola_tc 1e-5
    assert_close [figure $result vref_min_v] $::parabola_min 1e-7
    assert_close [figure $result vref_max_v] $::parabola_max 1e-7
}

test fails_on_a_missing_second_file {
    assert_fails [run_tool boxtc [case boxtc_parabola.dat] [case boxtc_missing.dat]] {no such file}
}
