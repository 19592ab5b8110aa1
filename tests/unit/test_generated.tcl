# Generated schematics equal what their generators write today

source [file join [file dirname [info script]] harness.tcl]

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# cell, interpreter, generator, tables that it reads
foreach {cell interpreter script tables} {
    npn_array tclsh gen_npn_array.tcl npn_array_table.tcl
    res_array tclsh gen_res_array.tcl res_array_table.tcl
    mirror tclsh gen_mirror.tcl {}
    bias python3 gen_bias.py {}
} {
    test generated_$cell [string map [list CELL $cell INTERPRETER $interpreter SCRIPT $script TABLES $tables] {
        set scratch [file join $::root build unit generated_CELL]
        file delete -force $scratch
        file mkdir $scratch
        foreach file {SCRIPT TABLES} {
            file copy [file join $::root cells $file] $scratch
        }
        exec INTERPRETER [file join $scratch SCRIPT]
        set fresh [read_file [file join $scratch CELL.sch]]
        set committed [read_file [file join $::root cells CELL.sch]]
        file delete -force $scratch
        if {$fresh ne $committed} {
            error "cells/CELL.sch differs from the output of cells/SCRIPT"
        }
    }]
}
