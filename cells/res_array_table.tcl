# Resistor strings of res_array, read by gen_res_array.tcl and layout/res_array.tcl

# Segment sizes (um)
set segment_width 1
set short_length 7.5

# A long segment has the resistance of six short ones at typical and 27 C. Its 1.36 um over
# 45 um stand in for the ten end resistances that six short segments have more, which have
# their own temperature coefficient and do not move with the corners. Keep every string
# long segments up to its last few short units, or its ratio to the others drifts.
set long_length 46.36
set long_units 6

# name, top, bottom, long segments, short segments, role
set strings {
    R1 B C 3 0 {carries VT ln8 / R1}
    R2 D VSS 32 1 {carries VBE / R2}
    R3 E K 23 2 {T lnT current}
    R4 VREF VSS 31 1 {VREF sum}
}

# Rows of the layout. Each row has a dummy at either end, and the places that
# the strings leave free are dummies too, next to those of the outer rows.
set rows 3

# Resistance of a string in short segments
proc string_units {long short} {
    global long_units
    return [expr {$long_units * $long + $short}]
}

proc segment_total {} {
    global strings
    set total 0
    foreach {name top bottom long short role} $strings {
        incr total [expr {$long + $short}]
    }
    return $total
}

proc places_per_row {} {
    global rows
    return [expr {([segment_total] + $rows - 1) / $rows}]
}

proc dummy_count {} {
    global rows
    return [expr {$rows * ([places_per_row] + 2) - [segment_total]}]
}
