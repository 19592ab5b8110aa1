# Unit tests of tools/layout_rules.tcl on GDS written from tests/cases/rules_*.layout

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] gds_writer.tcl]

set scratch [file join $root build unit layout_rules]
file delete -force $scratch
file mkdir $scratch

# Layer table, as the tool reads it
set layer_table [dict create]
foreach line [split [dict get [run_tool layout_rules -layers] stdout] \n] {
    lassign $line name layer datatype
    dict set layer_table $name [list $layer $datatype]
}

proc layout {name} {
    write_gds [case rules_$name.layout] [file join $::scratch $name.gds] $::layer_table
}

proc rules {name args} {
    run_tool layout_rules {*}$args [layout $name] top
}

# The tool exits 0 when clean and 2 on a violation, with its figures in both cases.
proc reading {result name} {
    if {[dict get $result code] ni {0 2}} {
        error "exit [dict get $result code]: [dict get $result stderr]"
    }
    figure [dict replace $result code 0] $name
}

proc assert_exit {result code} {
    if {[dict get $result code] != $code} {
        error "exit [dict get $result code], expected $code: [dict get $result stderr]"
    }
}

proc assert_equal {actual expected} {
    if {$actual != $expected} {
        error "got $actual, expected $expected"
    }
}

proc findings {result rule} {
    llength [regexp -all -inline -line "^[string map {. \\.} $rule]: .*\$" [dict get $result stdout]]
}

test layers_match_kit {
    set root_dir [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set properties [file join $root_dir ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set channel [open $properties]
    set text [read $channel]
    close $channel
    set kit [dict create]
    foreach {- name source} [regexp -all -inline {<name>([^<]*)</name>\s*<source>([^<]*)</source>} $text] {
        dict set kit $name $source
    }
    dict for {name numbers} $::layer_table {
        set kit_name [expr {[string match *.* $name] ? $name : "$name.drawing"}]
        if {![dict exists $kit $kit_name]} {
            error "$kit_name is not in sg13g2.lyp"
        }
        if {[dict get $kit $kit_name] ne [join $numbers /]} {
            error "$name is [join $numbers /] here, [dict get $kit $kit_name] in sg13g2.lyp"
        }
    }
}

test clean_layout_passes {
    set result [rules clean]
    assert_exit $result 0
    assert_close [reading $result lu_b_worst_um] 15.0 1e-6
    assert_equal [reading $result lu_b_violations] 0
    assert_equal [reading $result wide_spacing_violations] 0
    assert_equal [reading $result wide_line_areas] 1
}

# LU.b: case, worst distance in um, violations
foreach {name worst violations} {
    lub_far_left        25.0       1
    lub_far_right       25.0       1
    lub_near_left       15.0       0
    lub_near_right      15.0       0
    lub_worst_first     25.0       1
    lub_worst_last      25.0       1
    lub_nearest_left    15.0       0
    lub_nearest_right   15.0       0
    lub_middle          15.0       0
    lub_diagonal        23.853721  1
    lub_two_corners     24.515301  1
    lub_at_limit        20.0       0
    lub_nwell           15.0       0
    lub_nsd_block       15.0       0
    lub_hierarchy       25.0       1
    slanted_nsd_clear   15.0       0
} {
    test $name [string map [list NAME $name WORST $worst VIOLATIONS $violations] {
        set result [rules NAME]
        assert_exit $result [expr {VIOLATIONS ? 2 : 0}]
        assert_close [reading $result lu_b_worst_um] WORST 2e-5
        assert_equal [reading $result lu_b_violations] VIOLATIONS
        assert_equal [findings $result LU.b] VIOLATIONS
    }]
}

test lub_finding_gives_area_and_point {
    set stdout [dict get [rules lub_far_left] stdout]
    if {![regexp {LU\.b: N\+ area \(21\.000, 0\.000\)-\(26\.000, 10\.000\) reaches 25\.000 um from the nearest substrate tie at \(26\.000, [0-9.]+\)} $stdout]} {
        error "finding does not give the area and its worst point: $stdout"
    }
    set stdout [dict get [rules lub_two_corners] stdout]
    if {![regexp {tie at \(([0-9.]+), ([0-9.]+)\)} $stdout -> x y]
        || (hypot($x - 25, $y - 6) > 0.005 && hypot($x - 6, $y - 25) > 0.005)} {
        error "worst point is not (25, 6) or (6, 25): $stdout"
    }
}

test lub_counts_areas {
    assert_equal [reading [rules lub_hierarchy] lu_b_nplus_areas] 4
    assert_equal [reading [rules lub_worst_first] lu_b_nplus_areas] 2
    assert_equal [reading [rules lub_nwell] lu_b_nplus_areas] 1
}

test lub_forty_is_not_twenty {
    foreach name {forty forty_fine} {
        set worst [reading [rules lub_$name] lu_b_worst_um]
        assert_close $worst 40.0 1e-6
        assert_rejected {assert_close $worst 20.0 0.01}
    }
}

foreach name {no_tie tie_in_nwell} {
    test lub_$name [string map [list NAME $name] {
        set result [rules lub_NAME]
        assert_exit $result 2
        if {[reading $result lu_b_worst_um] != Inf} {
            error "a missing tie must read as an infinite distance"
        }
        assert_equal [reading $result lu_b_violations] 1
        if {![regexp {has no substrate tie} [dict get $result stdout]]} {
            error "no finding names the missing tie"
        }
    }]
}

test lub_without_nplus_is_no_pass {
    set result [rules m1_space_022]
    assert_exit $result 0
    assert_equal [reading $result lu_b_nplus_areas] 0
    assert_rejected {reading $result lu_b_worst_um}
    assert_fails [rules m1_space_022 -nplus] {no N\+ Activ outside NWell}
}

# Wide-metal spacing: case, rule, violations
foreach {name rule violations} {
    m1_space_020    M1.e    1
    m1_space_022    M1.e    0
    m1_short_run    M1.e    0
    m1_not_wide     M1.e    0
    m1_path         M1.e    1
    m1_across       M1.e    1
    m1_notch        M1.e    0
    m1_two_wide     M1.e    1
    m3_space_023    M3.e    1
    m3_space_024    M3.e    0
    m2_plate_050    M2.f    1
    m2_plate_060    M2.f    0
    m2_plate_short  M2.f    0
    tm2_space_4     TM2.bR  1
    tm2_space_5     TM2.bR  0
    tm2_ind         TM2.bR  0
} {
    test wide_$name [string map [list NAME $name RULE $rule VIOLATIONS $violations] {
        set result [rules NAME]
        assert_exit $result [expr {VIOLATIONS ? 2 : 0}]
        assert_equal [reading $result wide_spacing_violations] VIOLATIONS
        assert_equal [findings $result RULE] VIOLATIONS
    }]
}

test wide_finding_gives_space_and_run {
    set stdout [dict get [rules m1_space_020] stdout]
    if {![regexp {M1\.e: Metal1 space 0\.200 um over 2\.000 um .* at \(0\.500, 1\.000\)-\(0\.700, 3\.000\)} $stdout]} {
        error "finding does not give space 0.200 and run 2.000: $stdout"
    }
    set stdout [dict get [rules tm2_space_4] stdout]
    if {![regexp {TM2\.bR: TopMetal2 space 4\.000 um over 60\.000 um} $stdout]} {
        error "finding does not give space 4.000 and run 60.000: $stdout"
    }
}

test slanted_nsd_clear_is_noted {
    if {![regexp {note: nSD.block has non-Manhattan edges} [dict get [rules slanted_nsd_clear] stdout]]} {
        error "no note of the slanted nSD.block"
    }
}

# Inputs that can't be measured
foreach {name pattern} {
    no_layers               {no shapes on any layer}
    no_metal                {no shapes on Metal1}
    slanted_metal           {non-Manhattan edge on Metal1}
    slanted_nsd_over_activ  {non-Manhattan edge on nSD.block over Activ}
    round_path              {round ends is not Manhattan}
    missing_child           {refers to cell nowhere, which is not in the file}
    odd_angle               {at 45.0 degrees, which is not Manhattan}
    self_reference          {contains itself}
} {
    test fails_$name [string map [list NAME $name PATTERN [list $pattern]] {
        assert_fails [rules NAME] PATTERN
    }]
}

test fails_on_missing_file {
    assert_fails [run_tool layout_rules [file join $::scratch missing.gds] top] {no such file}
}

test fails_on_garbled_file {
    assert_fails [run_tool layout_rules [case rules_garbled.txt] top] {not a GDS file}
}

test fails_on_missing_top_cell {
    assert_fails [run_tool layout_rules [layout clean] nokit] {no cell nokit \(cells: top\)}
}

test fails_on_a_folder {
    assert_fails [run_tool layout_rules $::scratch top] {not a file}
}

test fails_without_arguments {
    assert_fails [run_tool layout_rules] {usage}
}

# Damaged copies of a good file
proc damaged {name edit} {
    set channel [open [layout clean] rb]
    set data [read $channel]
    close $channel
    set data [apply [list data $edit] $data]
    set path [file join $::scratch $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

test fails_on_truncated_file {
    set path [damaged truncated {string range $data 0 end-40}]
    assert_fails [run_tool layout_rules $path top] {truncated}
}

test fails_on_bad_record_length {
    set path [damaged bad_length {string replace $data 6 7 [binary format S 4001]}]
    assert_fails [run_tool layout_rules $path top] {not a GDS file or truncated \(record length 4001}
}

test fails_on_empty_file {
    set path [damaged empty {string range $data 0 -1}]
    assert_fails [run_tool layout_rules $path top] {empty file}
}

test fails_on_missing_endlib {
    set path [damaged no_endlib {string range $data 0 end-4}]
    assert_fails [run_tool layout_rules $path top] {no ENDLIB}
}

file delete -force $scratch
