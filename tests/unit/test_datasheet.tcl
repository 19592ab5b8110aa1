# Unit tests of tools/datasheet.tcl: a report that is missing or garbled must stop it

source [file join [file dirname [info script]] harness.tcl]

set out [file join $root build unit datasheet datasheet.md]

test missing_report_fails {
    assert_fails [run_tool datasheet -out $out [file join $root build unit datasheet none]] {no such report folder}
}

test garbled_report_fails {
    assert_fails [run_tool datasheet -out $out [case datasheet_garbled]] {not a signoff report}
}

test other_configuration_fails {
    assert_fails [run_tool datasheet -out $out [case datasheet_other]] {not of hanvex}
}

test missing_values_fail {
    assert_fails [run_tool datasheet -out $out [case datasheet_no_values]] {values.csv: no such file}
}
