# Resistor strings of res_array, read by gen_res_array.tcl and layout/res_array.tcl

# Segment sizes (um)
set segment_width 1
set short_length 7.5

# A long segment has the resistance of four short ones at typical and 27 C. Its 0.82 um over
# 30 um stand in for the six end resistances that four short segments have more. These have
# their own temperature coefficient and do not move with the corners, so the ratios and R1's
# own temperature coefficient both depend on how each string is split. With the split below,
# VREF over temperature stays within about 50 uV of the array of short segments at the three
# corners (doc/layout.rst), so rerun the tc bench after any change to it.
set long_length 30.82
set long_units 4

# name, top, bottom, long segments, short segments, role
set strings {
    R1 B C 4 2 {carries VT ln8 / R1}
    R2 D VSS 48 1 {carries VBE / R2}
    R3 E K 35 0 {T lnT current}
    R4 VREF VSS 46 3 {VREF sum}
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
