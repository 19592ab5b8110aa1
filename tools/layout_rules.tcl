#!/usr/bin/env tclsh
# LU.b and the wide-metal spacing rules, measured on one flattened GDS cell

# Layers, as named and numbered in the kit's sg13g2.lyp
# Only datatype 0 is metal here (pins and fill are left out), as in the kit's DRC deck.
set layers {
    Activ       1  0
    nSD.block   7 21
    pSD        14  0
    NWell      31  0
    PWell.block 46 21
    IND        27  0
    Metal1      8  0
    Metal2     10  0
    Metal3     30  0
    Metal4     50  0
    Metal5     67  0
    TopMetal2 134  0
}

# Limits in um, from the kit's sg13g2_tech_default.json (LU_b, M1_e, Mn_e, TM2_bR and so on)
set lu_b_limit 20

# rule, layer, space, wider than, run above
set wide_rules {
    M1.e   Metal1    0.22  0.3   1
    M1.f   Metal1    0.6  10    10
    M2.e   Metal2    0.24  0.39  1
    M2.f   Metal2    0.6  10    10
    M3.e   Metal3    0.24  0.39  1
    M3.f   Metal3    0.6  10    10
    M4.e   Metal4    0.24  0.39  1
    M4.f   Metal4    0.6  10    10
    M5.e   Metal5    0.24  0.39  1
    M5.f   Metal5    0.6  10    10
    TM2.bR TopMetal2 5     5    50
}

set metal_layers {Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2}

# Exit codes: 0 measured and clean, 2 violations found, 1 not measured (a message on stderr
# and nothing on stdout).

proc fail {message} {
    puts stderr "layout_rules: $message"
    exit 1
}

proc usage {} {
    fail "usage: layout_rules.tcl ?-nplus? FILE.gds TOPCELL, or layout_rules.tcl -layers"
}

# Coordinates stay integers where they can, so that equal values compare and hash alike.
proc snap {value} {
    set nearest [expr {round($value)}]
    if {abs($value - $nearest) < 1e-6} {
        return $nearest
    }
    return [expr {double($value)}]
}

proc key {value} {
    format %.4f $value
}

# GDSII reader

array set record_names {
    0 HEADER 1 BGNLIB 2 LIBNAME 3 UNITS 4 ENDLIB 5 BGNSTR 6 STRNAME 7 ENDSTR
    8 BOUNDARY 9 PATH 10 SREF 11 AREF 12 TEXT 13 LAYER 14 DATATYPE 15 WIDTH
    16 XY 17 ENDEL 18 SNAME 19 COLROW 21 NODE 22 TEXTTYPE 23 PRESENTATION
    25 STRING 26 STRANS 27 MAG 28 ANGLE 31 REFLIBS 32 FONTS 33 PATHTYPE
    34 GENERATIONS 35 ATTRTABLE 38 ELFLAGS 39 ELKEY 42 NODETYPE 43 PROPATTR
    44 PROPVALUE 45 BOX 46 BOXTYPE 47 PLEX 48 BGNEXTN 49 ENDEXTN 50 TAPENUM
    51 TAPECODE 52 STRCLASS 54 FORMAT 55 MASK 56 ENDMASKS 57 LIBDIRSIZE
    58 SRFNAME 59 LIBSECUR
}

# GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit fraction
proc real8 {data position} {
    binary scan $data @${position}IuIu high low
    set sign [expr {$high >> 31}]
    set exponent [expr {($high >> 24) & 0x7f}]
    set fraction [expr {(($high & 0xffffff) * 4294967296 + $low) / 72057594037927936.0}]
    set value [expr {$fraction * pow(16, $exponent - 64)}]
    expr {$sign ? -$value : $value}
}

proc read_gds {path} {
    global record_names
    if {![file exists $path]} {
        fail "$path: no such file"
    }
    if {![file isfile $path]} {
        fail "$path: not a file"
    }
    if {[catch {open $path rb} channel]} {
        fail "$path: $channel"
    }
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        fail "$path: empty file"
    }

    set cells [dict create]
    set unit_um {}
    set in_cell 0
    set cell {}
    set element {}
    set ended 0
    set offset 0
    set count 0
    while {$offset < $size} {
        if {$size - $offset < 4} {
            fail "$path: not a GDS file or truncated (partial record at byte $offset)"
        }
        binary scan $data @${offset}Sucucu length type kind
        if {$length < 4 || $length % 2 || $offset + $length > $size} {
            fail "$path: not a GDS file or truncated (record length $length at byte $offset)"
        }
        if {![info exists record_names($type)]} {
            fail "$path: not a GDS file (unknown record type $type at byte $offset)"
        }
        set name $record_names($type)
        if {$count == 0 && $name ne "HEADER"} {
            fail "$path: not a GDS file (no HEADER record)"
        }
        incr count
        set body [expr {$offset + 4}]
        set words [expr {($length - 4) / 2}]
        set where "$path byte $offset"

        switch -- $name {
            UNITS {
                if {$length != 20} {
                    fail "$where: UNITS record of $length bytes"
                }
                set meters [real8 $data [expr {$body + 8}]]
                if {!($meters > 0.0)} {
                    fail "$where: database unit $meters is not positive"
                }
                set unit_um [expr {$meters * 1e6}]
            }
            BGNSTR {
                if {$in_cell} {
                    fail "$where: BGNSTR inside cell $cell"
                }
                set in_cell 1
                set cell {}
            }
            STRNAME {
                set text [string trimright [string range $data $body [expr {$offset + $length - 1}]] "\0"]
                if {!$in_cell || $cell ne "" || $text eq ""} {
                    fail "$where: misplaced or empty STRNAME"
                }
                if {[dict exists $cells $text]} {
                    fail "$path: cell $text is defined twice"
                }
                set cell $text
                dict set cells $cell {}
            }
            ENDSTR {
                if {!$in_cell || $cell eq "" || $element ne ""} {
                    fail "$where: misplaced ENDSTR"
                }
                set in_cell 0
                set cell {}
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq "" || $element ne ""} {
                    fail "$where: misplaced $name"
                }
                set element [dict create kind $name strans 0 mag 1.0 angle 0.0 \
                    pathtype 0 width 0 begin 0 end 0 layer -1 datatype 0]
            }
            LAYER - DATATYPE - BOXTYPE - PATHTYPE {
                if {$element eq "" || $words != 1} {
                    fail "$where: misplaced $name"
                }
                binary scan $data @${body}Su value
                if {$name eq "BOXTYPE"} {
                    set name DATATYPE
                }
                dict set element [string tolower $name] $value
            }
            WIDTH - BGNEXTN - ENDEXTN {
                if {$element eq "" || $words != 2} {
                    fail "$where: misplaced $name"
                }
                binary scan $data @${body}I value
                dict set element [dict get {WIDTH width BGNEXTN begin ENDEXTN end} $name] $value
            }
            STRANS {
                if {$element eq "" || $words != 1} {
                    fail "$where: misplaced STRANS"
                }
                binary scan $data @${body}Su value
                dict set element strans $value
            }
            MAG - ANGLE {
                if {$element eq "" || $words != 4} {
                    fail "$where: misplaced $name"
                }
                dict set element [string tolower $name] [real8 $data $body]
            }
            SNAME {
                if {$element eq ""} {
                    fail "$where: misplaced SNAME"
                }
                dict set element sname [string trimright [string range $data $body [expr {$offset + $length - 1}]] "\0"]
            }
            COLROW {
                if {$element eq "" || $words != 2} {
                    fail "$where: misplaced COLROW"
                }
                binary scan $data @${body}SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            XY {
                if {$element eq "" || $words % 4} {
                    fail "$where: misplaced XY"
                }
                binary scan $data @${body}I[expr {$words / 2}] values
                dict set element xy $values
            }
            ENDEL {
                if {$element eq ""} {
                    fail "$where: ENDEL without an element"
                }
                dict lappend cells $cell [check_element $element $where]
                set element {}
            }
            ENDLIB {
                set ended 1
                break
            }
        }
        incr offset $length
    }
    if {!$ended} {
        fail "$path: truncated (no ENDLIB record)"
    }
    if {$in_cell} {
        fail "$path: ENDLIB inside a cell"
    }
    if {$unit_um eq ""} {
        fail "$path: no UNITS record"
    }
    dict create unit_um $unit_um cells $cells
}

# Element sanity
proc check_element {element where} {
    set kind [dict get $element kind]
    if {![dict exists $element xy]} {
        if {$kind in {TEXT NODE}} {
            return $element
        }
        fail "$where: $kind without XY"
    }
    set points [expr {[llength [dict get $element xy]] / 2}]
    set wanted [dict get {BOUNDARY 4 PATH 1 SREF 1 AREF 3 TEXT 1 NODE 1 BOX 5} $kind]
    if {$points < $wanted || ($kind in {SREF AREF} && $points != $wanted)} {
        fail "$where: $kind with $points points"
    }
    if {$kind in {SREF AREF} && ![dict exists $element sname]} {
        fail "$where: $kind without SNAME"
    }
    if {$kind eq "AREF" && ![dict exists $element columns]} {
        fail "$where: AREF without COLROW"
    }
    return $element
}

# Shapes to rectangles

# A polygon as rectangles {x1 y1 x2 y2}, filled by the even-odd rule. Slanted edges leave a
# fringe, the part of each slab that the polygon covers only in part; the inner rectangles
# are what it covers for certain.
proc polygon_rects {points} {
    set edges {}
    set ys {}
    set count [expr {[llength $points] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set j [expr {($i + 1) % $count}]
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
        lassign [lrange $points [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
        if {$ya != $yb} {
            lappend edges [list $xa $ya $xb $yb]
        }
        lappend ys $ya
    }
    set ys [lsort -real -unique $ys]
    set inner {}
    set fringe {}
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set bottom [lindex $ys $i]
        set top [lindex $ys $i+1]
        set crossings {}
        foreach edge $edges {
            lassign $edge xa ya xb yb
            if {min($ya, $yb) <= $bottom && max($ya, $yb) >= $top} {
                set at_bottom [snap [expr {$xa + ($xb - $xa) * ($bottom - $ya) / double($yb - $ya)}]]
                set at_top [snap [expr {$xa + ($xb - $xa) * ($top - $ya) / double($yb - $ya)}]]
                lappend crossings [list [expr {($at_bottom + $at_top) / 2.0}] \
                    [expr {min($at_bottom, $at_top)}] [expr {max($at_bottom, $at_top)}]]
            }
        }
        foreach {left right} [lsort -real -index 0 $crossings] {
            lassign $left - left_low left_high
            lassign $right - right_low right_high
            if {$left_high < $right_low} {
                lappend inner [list $left_high $bottom $right_low $top]
                foreach {low high} [list $left_low $left_high $right_low $right_high] {
                    if {$high > $low} {
                        lappend fringe [list $low $bottom $high $top]
                    }
                }
            } elseif {$right_high > $left_low} {
                lappend fringe [list $left_low $bottom $right_high $top]
            }
        }
    }
    list $inner $fringe
}

# Rectangles of a Manhattan path: flush, half-width or given end extensions, square joints
proc path_rects {points width pathtype begin end} {
    if {$pathtype == 1} {
        return -code error "path with round ends is not Manhattan"
    }
    if {$width < 0} {
        return -code error "path of absolute width is not supported"
    }
    set half [expr {$width / 2.0}]
    if {$half == 0} {
        return {}
    }
    switch -- $pathtype {
        0 {set begin 0; set end 0}
        2 {set begin $half; set end $half}
    }
    set count [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $count - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        if {$xa != $xb && $ya != $yb} {
            return -code error "path segment ($xa, $ya) to ($xb, $yb) is not Manhattan"
        }
        if {$xa == $xb && $ya == $yb} {
            continue
        }
        set before [expr {$i == 0 ? $begin : $half}]
        set after [expr {$i == $count - 2 ? $end : $half}]
        if {$ya == $yb} {
            set sign [expr {$xb > $xa ? 1 : -1}]
            set x1 [expr {$xa - $sign * $before}]
            set x2 [expr {$xb + $sign * $after}]
            lappend rects [list [snap [expr {min($x1, $x2)}]] [snap [expr {$ya - $half}]] \
                [snap [expr {max($x1, $x2)}]] [snap [expr {$ya + $half}]]]
        } else {
            set sign [expr {$yb > $ya ? 1 : -1}]
            set y1 [expr {$ya - $sign * $before}]
            set y2 [expr {$yb + $sign * $after}]
            lappend rects [list [snap [expr {$xa - $half}]] [snap [expr {min($y1, $y2)}]] \
                [snap [expr {$xa + $half}]] [snap [expr {max($y1, $y2)}]]]
        }
    }
    return $rects
}

# Flattening

# A transform {a b c d tx ty} maps (x, y) to (a x + b y + tx, c x + d y + ty).
proc compose {outer inner} {
    lassign $outer a b c d tx ty
    lassign $inner e f g h ux uy
    list [expr {$a * $e + $b * $g}] [expr {$a * $f + $b * $h}] \
        [expr {$c * $e + $d * $g}] [expr {$c * $f + $d * $h}] \
        [expr {$a * $ux + $b * $uy + $tx}] [expr {$c * $ux + $d * $uy + $ty}]
}

proc place {transform rect} {
    lassign $transform a b c d tx ty
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $tx}]
    set ya [expr {$c * $x1 + $d * $y1 + $ty}]
    set xb [expr {$a * $x2 + $b * $y2 + $tx}]
    set yb [expr {$c * $x2 + $d * $y2 + $ty}]
    list [snap [expr {min($xa, $xb)}]] [snap [expr {min($ya, $yb)}]] \
        [snap [expr {max($xa, $xb)}]] [snap [expr {max($ya, $yb)}]]
}

# SREF or AREF placement without its offset
proc reference_transform {element cell} {
    global path
    set child [dict get $element sname]
    set strans [dict get $element strans]
    if {$strans & 0x0006} {
        fail "$path: cell $cell places $child with absolute magnification or angle, which is not supported"
    }
    set angle [dict get $element angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        fail "$path: cell $cell places $child at $angle degrees, which is not Manhattan"
    }
    set mag [dict get $element mag]
    set flip [expr {($strans & 0x8000) ? -1 : 1}]
    set cosine [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sine [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    list [expr {$mag * $cosine}] [expr {-$mag * $sine * $flip}] \
        [expr {$mag * $sine}] [expr {$mag * $cosine * $flip}] 0 0
}

# Rectangles by layer name in a cell's own coordinates
proc local_shapes {gds cell} {
    global layer_names shapes_cache path
    if {[info exists shapes_cache($cell)]} {
        return $shapes_cache($cell)
    }
    set shapes [dict create]
    foreach element [dict get $gds cells $cell] {
        set kind [dict get $element kind]
        if {$kind ni {BOUNDARY PATH BOX}} {
            continue
        }
        set layer_key "[dict get $element layer]/[dict get $element datatype]"
        if {![info exists layer_names($layer_key)]} {
            continue
        }
        set name $layer_names($layer_key)
        set points [dict get $element xy]
        if {$kind eq "PATH"} {
            if {[catch {path_rects $points [dict get $element width] [dict get $element pathtype] \
                    [dict get $element begin] [dict get $element end]} rects]} {
                fail "$path: cell $cell, $name: $rects"
            }
            set fringe {}
        } else {
            lassign [polygon_rects $points] rects fringe
        }
        foreach rect $rects {
            dict lappend shapes $name $rect
        }
        foreach rect $fringe {
            dict lappend shapes "$name fringe" $rect
        }
    }
    set shapes_cache($cell) $shapes
}

# Cells that hold a layer of interest somewhere below them; the others are skipped, so
# that a kit cell placed at an odd angle with nothing to measure does no harm.
proc relevant {gds cell trail} {
    global relevant_cache path
    if {[info exists relevant_cache($cell)]} {
        return $relevant_cache($cell)
    }
    if {![dict exists $gds cells $cell]} {
        fail "$path: cell [lindex $trail end] refers to cell $cell, which is not in the file"
    }
    if {$cell in $trail} {
        fail "$path: cell $cell contains itself"
    }
    set result [expr {[dict size [local_shapes $gds $cell]] > 0}]
    foreach element [dict get $gds cells $cell] {
        if {[dict get $element kind] in {SREF AREF}
            && [relevant $gds [dict get $element sname] [list {*}$trail $cell]]} {
            set result 1
        }
    }
    set relevant_cache($cell) $result
}

# Top-level rectangles into flat(NAME)
proc flatten {gds cell transform} {
    global flat path
    dict for {name rects} [local_shapes $gds $cell] {
        foreach rect $rects {
            lappend flat($name) [place $transform $rect]
        }
    }
    foreach element [dict get $gds cells $cell] {
        set kind [dict get $element kind]
        if {$kind ni {SREF AREF}} {
            continue
        }
        set child [dict get $element sname]
        if {![relevant $gds $child [list $cell]]} {
            continue
        }
        set inner [reference_transform $element $cell]
        set xy [dict get $element xy]
        if {$kind eq "SREF"} {
            lassign $xy x y
            flatten $gds $child [compose $transform [lreplace $inner 4 5 $x $y]]
            continue
        }
        lassign $xy x0 y0 xc yc xr yr
        set columns [dict get $element columns]
        set rows [dict get $element rows]
        if {$columns < 1 || $rows < 1} {
            fail "$path: cell $cell has an array of $columns by $rows"
        }
        for {set column 0} {$column < $columns} {incr column} {
            for {set row 0} {$row < $rows} {incr row} {
                set x [expr {$x0 + $column * ($xc - $x0) / double($columns) + $row * ($xr - $x0) / double($rows)}]
                set y [expr {$y0 + $column * ($yc - $y0) / double($columns) + $row * ($yr - $y0) / double($rows)}]
                flatten $gds $child [compose $transform [lreplace $inner 4 5 $x $y]]
            }
        }
    }
}

# Regions as merged horizontal strips {x1 y1 x2 y2}

# Boolean of two flat interval lists {x1 x2 x1 x2 ...}
proc intervals_combine {operation first second} {
    set events {}
    foreach {x1 x2} $first {
        lappend events [list $x1 1 0] [list $x2 -1 0]
    }
    foreach {x1 x2} $second {
        lappend events [list $x1 0 1] [list $x2 0 -1]
    }
    set events [lsort -real -index 0 $events]
    set count [llength $events]
    set in_first 0
    set in_second 0
    set inside 0
    set result {}
    set i 0
    while {$i < $count} {
        set x [lindex $events $i 0]
        while {$i < $count && [lindex $events $i 0] == $x} {
            incr in_first [lindex $events $i 1]
            incr in_second [lindex $events $i 2]
            incr i
        }
        switch -- $operation {
            or {set now [expr {$in_first > 0 || $in_second > 0}]}
            and {set now [expr {$in_first > 0 && $in_second > 0}]}
            not {set now [expr {$in_first > 0 && $in_second == 0}]}
        }
        if {$now != $inside} {
            lappend result $x
            set inside $now
        }
    }
    return $result
}

# Intervals of each rectangle list, slab by slab between the sorted ys
proc slab_intervals {rects ys arrayName} {
    upvar 1 $arrayName slab
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set from [lsearch -exact -sorted -real $ys $y1]
        set to [lsearch -exact -sorted -real $ys $y2]
        for {set i $from} {$i < $to} {incr i} {
            lappend slab($i) $x1 $x2
        }
    }
}

# Boolean of two regions: or, and, not
proc combine {operation first second} {
    set ys {}
    foreach rect $first {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    foreach rect $second {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -real -unique $ys]
    array set slab_first {}
    array set slab_second {}
    slab_intervals $first $ys slab_first
    slab_intervals $second $ys slab_second

    # Strips with the same x extent in touching slabs become one rectangle.
    set result {}
    set open [dict create]
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set bottom [lindex $ys $i]
        set intervals [intervals_combine $operation \
            [expr {[info exists slab_first($i)] ? $slab_first($i) : {}}] \
            [expr {[info exists slab_second($i)] ? $slab_second($i) : {}}]]
        set next [dict create]
        foreach {x1 x2} $intervals {
            set strip [list $x1 $x2]
            if {[dict exists $open $strip]} {
                dict set next $strip [dict get $open $strip]
                dict unset open $strip
            } else {
                dict set next $strip $bottom
            }
        }
        dict for {strip start} $open {
            lassign $strip x1 x2
            lappend result [list $x1 $start $x2 $bottom]
        }
        set open $next
    }
    set top [lindex $ys end]
    dict for {strip start} $open {
        lassign $strip x1 x2
        lappend result [list $x1 $start $x2 $top]
    }
    return $result
}

proc merge {rects} {
    combine or $rects {}
}

proc grow {rects distance} {
    set grown {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend grown [list [snap [expr {$x1 - $distance}]] [snap [expr {$y1 - $distance}]] \
            [snap [expr {$x2 + $distance}]] [snap [expr {$y2 + $distance}]]]
    }
    merge $grown
}

proc bounding_box {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# Parts of a region wider than twice the distance, like sized(-d).sized(d) on Manhattan shapes
proc opening {rects distance} {
    if {[llength $rects] == 0} {
        return {}
    }
    lassign [bounding_box $rects] x1 y1 x2 y2
    set margin [expr {2 * $distance + 1}]
    set frame [list [list [snap [expr {$x1 - $margin}]] [snap [expr {$y1 - $margin}]] \
        [snap [expr {$x2 + $margin}]] [snap [expr {$y2 + $margin}]]]]
    set outside [combine not $frame $rects]
    set core [combine not $rects [grow $outside $distance]]
    grow $core $distance
}

proc transpose {rects} {
    set result {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        lappend result [list $y1 $x1 $y2 $x2]
    }
    return $result
}

# Groups of rectangles that share an edge of non-zero length
proc components {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set parent($i) $i
    }
    set by_bottom [dict create]
    set by_left [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x1 y1 x2 y2
        dict lappend by_bottom [key $y1] $i
        dict lappend by_left [key $x1] $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] x1 y1 x2 y2
        set touching {}
        if {[dict exists $by_bottom [key $y2]]} {
            foreach j [dict get $by_bottom [key $y2]] {
                lassign [lindex $rects $j] u1 v1 u2 v2
                if {min($x2, $u2) > max($x1, $u1)} {
                    lappend touching $j
                }
            }
        }
        if {[dict exists $by_left [key $x2]]} {
            foreach j [dict get $by_left [key $x2]] {
                lassign [lindex $rects $j] u1 v1 u2 v2
                if {min($y2, $v2) > max($y1, $v1)} {
                    lappend touching $j
                }
            }
        }
        foreach j $touching {
            set a [find_root parent $i]
            set b [find_root parent $j]
            if {$a != $b} {
                set parent($b) $a
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find_root parent $i] [lindex $rects $i]
    }
    dict values $groups
}

proc find_root {arrayName i} {
    upvar 1 $arrayName parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

# LU.b

proc point_distance {x y rect} {
    lassign $rect x1 y1 x2 y2
    set dx [expr {max($x1 - $x, $x - $x2, 0)}]
    set dy [expr {max($y1 - $y, $y - $y2, 0)}]
    expr {hypot($dx, $dy)}
}

# Largest distance from any point of a rectangle to the nearest tie, by branch and bound.
# Each tie's distance is convex, so its largest value on a cell is at a corner, and the
# smallest of those corner values bounds the cell from above.
proc farthest_point {rect ties candidates state_name} {
    upvar 1 $state_name state
    set tolerance [dict get $state tolerance]
    set limit [dict get $state limit]
    set stack [list [list {*}$rect $candidates]]
    while {[llength $stack]} {
        set cell [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $cell x1 y1 x2 y2 candidates

        set bound Inf
        set corners {Inf Inf Inf Inf}
        set reach {}
        foreach index $candidates {
            lassign [lindex $ties $index] t1 u1 t2 u2
            set dx1 [expr {max($t1 - $x1, $x1 - $t2, 0)}]
            set dx2 [expr {max($t1 - $x2, $x2 - $t2, 0)}]
            set dy1 [expr {max($u1 - $y1, $y1 - $u2, 0)}]
            set dy2 [expr {max($u1 - $y2, $y2 - $u2, 0)}]
            set far [expr {hypot(max($dx1, $dx2), max($dy1, $dy2))}]
            if {$far < $bound} {
                set bound $far
            }
            lappend reach $index [expr {hypot(max($t1 - $x2, $x1 - $t2, 0), max($u1 - $y2, $y1 - $u2, 0))}]
            lassign $corners c1 c2 c3 c4
            set corners [list [expr {min($c1, hypot($dx1, $dy1))}] [expr {min($c2, hypot($dx2, $dy1))}] \
                [expr {min($c3, hypot($dx1, $dy2))}] [expr {min($c4, hypot($dx2, $dy2))}]]
        }
        set kept {}
        foreach {index gap} $reach {
            if {$gap <= $bound} {
                lappend kept $index
            }
        }

        # best point seen in this cell: corners, then the centre
        set points [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2]
        set best_here -1
        foreach {x y} $points value $corners {
            if {$value > $best_here} {
                set best_here $value
                set best_point [list $x $y]
            }
        }
        if {[llength $kept] > 1} {
            set xc [expr {($x1 + $x2) / 2.0}]
            set yc [expr {($y1 + $y2) / 2.0}]
            set centre Inf
            foreach index $kept {
                set centre [expr {min($centre, [point_distance $xc $yc [lindex $ties $index]])}]
            }
            if {$centre > $best_here} {
                set best_here $centre
                set best_point [list $xc $yc]
            }
        }
        if {$best_here > [dict get $state own]} {
            dict set state own $best_here
            dict set state own_point $best_point
        }
        set own [dict get $state own]
        if {$own > [dict get $state global]} {
            dict set state global $own
        }

        # A cell is split only if it can raise the overall worst, turn the area into a
        # violation, or raise the worst of an area that already violates.
        if {[llength $kept] <= 1 || $bound - $best_here <= $tolerance
            || max($x2 - $x1, $y2 - $y1) < $tolerance / 4.0} {
            continue
        }
        set global [dict get $state global]
        if {!($bound > $global + $tolerance
              || ($bound > $limit + $tolerance && $own <= $limit)
              || ($own > $limit && $bound > $own + $tolerance))} {
            continue
        }

        # Split across x or y, whichever gives the lower bound on the halves.
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        set across_x [list [list $x1 $y1 $xm $y2] [list $xm $y1 $x2 $y2]]
        set across_y [list [list $x1 $y1 $x2 $ym] [list $x1 $ym $x2 $y2]]
        set bound_x [halves_bound $across_x $kept $ties]
        set bound_y [halves_bound $across_y $kept $ties]
        if {$bound_x < $bound_y - $tolerance / 10.0} {
            set halves $across_x
        } elseif {$bound_y < $bound_x - $tolerance / 10.0} {
            set halves $across_y
        } elseif {$x2 - $x1 >= $y2 - $y1} {
            set halves $across_x
        } else {
            set halves $across_y
        }
        foreach half $halves {
            lappend stack [list {*}$half $kept]
        }
    }
}

proc halves_bound {halves candidates ties} {
    set result 0
    foreach half $halves {
        lassign $half x1 y1 x2 y2
        set bound Inf
        foreach index $candidates {
            lassign [lindex $ties $index] t1 u1 t2 u2
            set far [expr {hypot(max($t1 - $x1, $x1 - $t2, $t1 - $x2, $x2 - $t2, 0),
                                 max($u1 - $y1, $y1 - $u2, $u1 - $y2, $y2 - $u2, 0))}]
            if {$far < $bound} {
                set bound $far
            }
        }
        if {$bound > $result} {
            set result $bound
        }
    }
    return $result
}

# Wide-metal spacing

# Spaces across x: in every slab, the empty run between two metal shapes, narrower than the
# limit, with a wide line on at least one side. Touching slabs with the same space join into
# one run, so a run is the parallel length of two straight edges. A notch inside one shape
# is not counted, as M1.b covers it and the deck's sep does not report it.
proc narrow_spaces {metal wide space run} {
    set label [dict create]
    set number 0
    foreach group [components $metal] {
        foreach rect $group {
            dict set label $rect $number
        }
        incr number
    }
    set ys {}
    foreach rect [concat $metal $wide] {
        lappend ys [lindex $rect 1] [lindex $rect 3]
    }
    set ys [lsort -real -unique $ys]
    array set slab_metal {}
    array set slab_wide {}
    foreach rect $metal {
        lassign $rect x1 y1 x2 y2
        set from [lsearch -exact -sorted -real $ys $y1]
        set to [lsearch -exact -sorted -real $ys $y2]
        for {set i $from} {$i < $to} {incr i} {
            lappend slab_metal($i) [list $x1 $x2 [dict get $label $rect]]
        }
    }
    slab_intervals $wide $ys slab_wide

    set runs {}
    set open [dict create]
    for {set i 0} {$i < [llength $ys] - 1} {incr i} {
        set bottom [lindex $ys $i]
        set next [dict create]
        if {[info exists slab_metal($i)] && [info exists slab_wide($i)]} {
            set wide_left [dict create]
            set wide_right [dict create]
            foreach {x1 x2} $slab_wide($i) {
                dict set wide_right [key $x2] 1
                dict set wide_left [key $x1] 1
            }
            set intervals [lsort -real -index 0 $slab_metal($i)]
            foreach left [lrange $intervals 0 end-1] right [lrange $intervals 1 end] {
                lassign $left - a2 left_shape
                lassign $right b1 - right_shape
                if {$b1 - $a2 >= $space - 1e-9 || $left_shape == $right_shape} {
                    continue
                }
                foreach side {left right} edge [list $a2 $b1] table [list $wide_right $wide_left] {
                    if {[dict exists $table [key $edge]]} {
                        set gap [list $a2 $b1 $side]
                        if {[dict exists $open $gap]} {
                            dict set next $gap [dict get $open $gap]
                            dict unset open $gap
                        } else {
                            dict set next $gap $bottom
                        }
                    }
                }
            }
        }
        dict for {gap start} $open {
            lappend runs [list {*}[lrange $gap 0 1] $start $bottom]
        }
        set open $next
    }
    set top [lindex $ys end]
    dict for {gap start} $open {
        lappend runs [list {*}[lrange $gap 0 1] $start $top]
    }

    # Runs long enough to count; a space with wide lines on both sides is reported once.
    set found [dict create]
    foreach item $runs {
        lassign $item a2 b1 start end
        if {$end - $start <= $run + 1e-9} {
            continue
        }
        set gap [list $a2 $b1]
        if {[dict exists $found $gap]} {
            set merged {}
            set placed 0
            foreach span [dict get $found $gap] {
                lassign $span low high
                if {!$placed && $start <= $high && $end >= $low} {
                    set span [list [expr {min($low, $start)}] [expr {max($high, $end)}]]
                    set placed 1
                }
                lappend merged $span
            }
            if {!$placed} {
                lappend merged [list $start $end]
            }
            dict set found $gap $merged
        } else {
            dict set found $gap [list [list $start $end]]
        }
    }
    set result {}
    dict for {gap spans} $found {
        lassign $gap a2 b1
        foreach span $spans {
            lassign $span start end
            lappend result [list $a2 $start $b1 $end]
        }
    }
    return $result
}

# Command line

array set layer_names {}
foreach {name layer datatype} $layers {
    set layer_names($layer/$datatype) $name
}

if {[lindex $argv 0] eq "-layers"} {
    if {[llength $argv] != 1} {
        usage
    }
    foreach {name layer datatype} $layers {
        puts "$name $layer $datatype"
    }
    exit 0
}

set need_nplus 0
if {[lindex $argv 0] eq "-nplus"} {
    set need_nplus 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    usage
}
lassign $argv path top

set gds [read_gds $path]
if {![dict exists $gds cells $top]} {
    set names [lsort [dict keys [dict get $gds cells]]]
    if {[llength $names] > 8} {
        set names [list {*}[lrange $names 0 7] ...]
    }
    fail "$path: no cell $top (cells: [join $names {, }])"
}
array set flat {}
if {[relevant $gds $top {}]} {
    flatten $gds $top {1 0 0 1 0 0}
}

set present [lsort -unique [lmap name [array names flat] {lindex $name 0}]]
if {[llength $present] == 0} {
    fail "$path: cell $top has no shapes on any layer that these rules read"
}
set metals [lmap name $metal_layers {expr {$name in $present ? $name : [continue]}}]
if {[llength $metals] == 0} {
    fail "$path: cell $top has no shapes on Metal1 to Metal5 or TopMetal2"
}

# Regions in database units
set unit [dict get $gds unit_um]
proc um {value} {
    format %.3f [expr {$value * $::unit}]
}
proc dbu {value} {
    snap [expr {$value / $::unit}]
}
foreach name [array names layer_names] {
    set region([set layer_names($name)]) {}
}
foreach name [array names flat] {
    set region($name) [merge $flat($name)]
}

set findings {}
set figures {}
set violations 0

# Slanted edges are taken only where they cannot change a result. The kit's npn13G2, for
# one, has a chamfered nSD.block that stays clear of Activ.
set masks {pSD Activ nSD.block Activ NWell Activ PWell.block Activ IND TopMetal2}
foreach name [lsort [array names region "* fringe"]] {
    set layer [lindex $name 0]
    lassign [lindex $region($name) 0] x1 y1
    if {![dict exists $masks $layer]} {
        fail "$path: cell $top has a non-Manhattan edge on $layer near ([um $x1], [um $y1])"
    }
    set against [dict get $masks $layer]
    set overlap [combine and $region($name) $region($against)]
    if {[llength $overlap]} {
        lassign [lindex $overlap 0] x1 y1
        fail "$path: cell $top has a non-Manhattan edge on $layer over $against near ([um $x1], [um $y1])"
    }
    lappend findings "note: $layer has non-Manhattan edges, all clear of $against"
}

# N+ is Activ outside pSD and nSD.block, and a tie is Activ under pSD, both in PWell, which
# is everything outside NWell and PWell.block. These are nactiv, ptap and nact_fet in the
# kit's ihp-sg13g2.drc. The Substrate layer (40/0) that Magic puts over ptaps plays no part
# there, so it is not read. The deck flags an N+ shape only if no part of it lies within an
# octagon-sized 20 um of a tie; the rule's text asks it of every part, which is measured here.
set outside_wells [merge [concat $region(NWell) $region(PWell.block)]]
set nplus [combine not $region(Activ) [merge [concat $region(pSD) $region(nSD.block)]]]
set nplus [combine not $nplus $outside_wells]
set ties [combine not [combine and $region(Activ) $region(pSD)] $outside_wells]
set areas [components $nplus]

if {[llength $areas] == 0} {
    if {$need_nplus} {
        fail "$path: cell $top has no N+ Activ outside NWell, but -nplus asks for it"
    }
    lappend findings "LU.b: no N+ Activ outside NWell in $top, nothing to measure"
    lappend figures "lu_b_nplus_areas = 0"
    lappend figures "lu_b_violations = 0"
} else {
    set limit [dbu $lu_b_limit]
    set state [dict create tolerance [dbu 0.0005] limit $limit global -1]
    set every_tie {}
    for {set i 0} {$i < [llength $ties]} {incr i} {
        lappend every_tie $i
    }

    # Far areas first, so that the overall worst rises early and prunes the rest.
    set order {}
    foreach area $areas {
        lassign [bounding_box $area] x1 y1 x2 y2
        set nearest Inf
        foreach tie $ties {
            set nearest [expr {min($nearest, [point_distance [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $tie])}]
        }
        lappend order [list $nearest $area]
    }
    foreach item [lsort -real -decreasing -index 0 $order] {
        set area [lindex $item 1]
        lassign [bounding_box $area] x1 y1 x2 y2
        set where "([um $x1], [um $y1])-([um $x2], [um $y2])"
        if {[llength $ties] == 0} {
            incr violations
            dict set state global Inf
            lappend findings "LU.b: N+ area $where has no substrate tie in $top"
            continue
        }
        dict set state own -1
        foreach rect $area {
            farthest_point $rect $ties $every_tie state
        }
        if {[dict get $state own] > $limit} {
            incr violations
            lassign [dict get $state own_point] x y
            lappend findings "LU.b: N+ area $where reaches [um [dict get $state own]] um from\
                the nearest substrate tie at ([um $x], [um $y]), limit $lu_b_limit um"
        }
    }
    set worst [dict get $state global]
    if {$worst == Inf} {
        set worst inf
    } else {
        set worst [um $worst]
    }
    lappend figures "lu_b_nplus_areas = [llength $areas]"
    lappend figures "lu_b_worst_um = $worst"
    lappend figures "lu_b_violations = $violations"
}

# Wide lines are the metal opened by half the width, and a space counts only between facing
# parallel edges over a run longer than the limit, as sized(-w/2).sized(w/2) and
# projection_limits do in M1.e, Mn.e, Mn.f and TM2.bR. Like TM2.bR, TopMetal2 under IND is
# never a wide line. The deck's sep, with KLayout's default shielding, misses a space between
# two wide lines; the rule's text covers it, so it is counted here.
set wide_count 0
set spacing_violations 0
foreach {rule name space width run} $wide_rules {
    if {$name ni $metals} {
        continue
    }
    set metal $region($name)
    set source $metal
    if {$name eq "TopMetal2"} {
        set source [combine not $metal $region(IND)]
    }
    set wide [opening $source [dbu [expr {$width / 2.0}]]]
    if {[llength $wide] == 0} {
        continue
    }
    incr wide_count [llength [components $wide]]
    set spaces {}
    foreach gap [narrow_spaces $metal $wide [dbu $space] [dbu $run]] {
        lassign $gap x1 y1 x2 y2
        lappend spaces [list [expr {$x2 - $x1}] [expr {$y2 - $y1}] $x1 $y1 $x2 $y2]
    }
    foreach gap [narrow_spaces [merge [transpose $metal]] [transpose $wide] [dbu $space] [dbu $run]] {
        lassign $gap y1 x1 y2 x2
        lappend spaces [list [expr {$y2 - $y1}] [expr {$x2 - $x1}] $x1 $y1 $x2 $y2]
    }
    foreach item [lsort -real -index 3 [lsort -real -index 2 $spaces]] {
        lassign $item gap length x1 y1 x2 y2
        incr spacing_violations
        lappend findings "$rule: $name space [um $gap] um over [um $length] um beside a line\
            wider than $width um at ([um $x1], [um $y1])-([um $x2], [um $y2]), limit $space um"
    }
}
lappend figures "wide_line_areas = $wide_count"
lappend figures "wide_spacing_violations = $spacing_violations"

foreach line [concat $findings $figures] {
    puts $line
}
exit [expr {$violations + $spacing_violations > 0 ? 2 : 0}]
