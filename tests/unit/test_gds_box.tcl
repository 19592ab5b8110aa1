# Unit tests of tools/gds_box.tcl on GDS written from tests/cases/gds_box_*.layout

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] gds_writer.tcl]

set scratch [file join $root build unit gds_box]
file delete -force $scratch
file mkdir $scratch

test turned_mirrored_and_arrayed {
    set gds [write_gds [case gds_box_placed.layout] [file join $scratch placed.gds] {}]
    set result [run_tool gds_box $gds top]
    assert_close [figure $result width_um] 30 1e-6
    assert_close [figure $result height_um] 20.2 1e-6
}

test flush_path_ends {
    set gds [write_gds [case gds_box_placed.layout] [file join $scratch placed.gds] {}]
    assert_close [figure [run_tool gds_box $gds unit] width_um] 4 1e-6
}

test missing_file_fails {
    assert_fails [run_tool gds_box [file join $scratch none.gds] top] {no such file}
}

test garbled_file_fails {
    assert_fails [run_tool gds_box [case datasheet_garbled/report.json] top] {not a GDS file}
}

test missing_cell_fails {
    set gds [write_gds [case gds_box_placed.layout] [file join $scratch placed.gds] {}]
    assert_fails [run_tool gds_box $gds other] {not in the file|other}
}
