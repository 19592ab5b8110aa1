# Resistor strings of res_array, read by gen_res_array.tcl and layout/res_array.tcl

# Every string is a series of equal rppd segments (um)
set segment_width 1
set segment_length 7.5

# name, top, bottom, segments, role
set strings {
    R1 B C 18 {carries VT ln8 / R1}
    R2 D VSS 193 {carries VBE / R2}
    R3 E K 140 {T lnT current}
    R4 VREF VSS 187 {VREF sum}
}

# Rows of the layout. Each row has a dummy at either end, and the places that
# the strings leave free are dummies too, next to those of the outer rows.
set rows 8

proc places_per_row {} {
    global strings rows
    set total 0
    foreach {name top bottom segments role} $strings {
        incr total $segments
    }
    return [expr {($total + $rows - 1) / $rows}]
}

proc dummy_count {} {
    global strings rows
    set total 0
    foreach {name top bottom segments role} $strings {
        incr total $segments
    }
    return [expr {$rows * ([places_per_row] + 2) - $total}]
}
