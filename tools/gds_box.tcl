#!/usr/bin/env tclsh
# Bounding box of a GDS cell and everything placed in it, in um

# GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit fraction
proc gds_real8 {data position} {
    binary scan $data @${position}IuIu high low
    set value [expr {(($high & 0xffffff) * 4294967296 + $low) / 72057594037927936.0 * pow(16, (($high >> 24) & 0x7f) - 64)}]
    expr {$high >> 31 ? -$value : $value}
}

# Cells as a dict: name -> list of elements {kind xy width sname strans mag angle columns rows}
proc gds_read {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set cells [dict create]
    set unit {}
    set cell {}
    set element {}
    set offset 0
    set ended 0
    while {$offset + 4 <= $size} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4 || $offset + $length > $size} {
            error "$path: not a GDS file or truncated at byte $offset"
        }
        if {$offset == 0 && $type != 0} {
            error "$path: not a GDS file (no HEADER record)"
        }
        set body [expr {$offset + 4}]
        set words [expr {($length - 4) / 4}]
        switch -- $type {
            3 {
                set unit [expr {[gds_real8 $data [expr {$body + 8}]] * 1e6}]
            }
            6 {
                set cell [string trimright [string range $data $body [expr {$offset + $length - 1}]] "\0"]
                dict set cells $cell {}
            }
            8 - 9 - 10 - 11 - 12 - 45 {
                if {$cell eq ""} {
                    error "$path: element outside a cell at byte $offset"
                }
                set kind [dict get {8 shape 9 path 10 sref 11 aref 12 text 45 shape} $type]
                set element [dict create kind $kind width 0 pathtype 0 strans 0 mag 1.0 angle 0.0]
            }
            15 {
                binary scan $data @${body}I width
                dict set element width [expr {abs($width)}]
            }
            33 {
                binary scan $data @${body}S pathtype
                dict set element pathtype $pathtype
            }
            16 {
                binary scan $data @${body}I$words xy
                dict set element xy $xy
            }
            18 {
                dict set element sname [string trimright [string range $data $body [expr {$offset + $length - 1}]] "\0"]
            }
            19 {
                binary scan $data @${body}SS columns rows
                dict set element columns $columns
                dict set element rows $rows
            }
            26 {
                binary scan $data @${body}Su strans
                dict set element strans $strans
            }
            27 {
                dict set element mag [gds_real8 $data $body]
            }
            28 {
                dict set element angle [gds_real8 $data $body]
            }
            17 {
                if {$element eq "" || ![dict exists $element xy]} {
                    error "$path: element without coordinates at byte $offset"
                }
                dict lappend cells $cell $element
                set element {}
            }
            7 {
                set cell {}
            }
            4 {
                set ended 1
                break
            }
        }
        incr offset $length
    }
    if {!$ended} {
        error "$path: truncated (no ENDLIB record)"
    }
    if {$unit eq "" || !($unit > 0)} {
        error "$path: no database unit"
    }
    dict create unit $unit cells $cells
}

proc box_join {box x1 y1 x2 y2} {
    if {$box eq ""} {
        return [list $x1 $y1 $x2 $y2]
    }
    lassign $box a b c d
    list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]
}

# Box of a child's box under mirror about x, magnification, rotation and an offset
proc box_place {box element x y} {
    set radians [expr {[dict get $element angle] * acos(-1) / 180.0}]
    set mag [dict get $element mag]
    set flip [expr {[dict get $element strans] & 0x8000 ? -1 : 1}]
    lassign $box x1 y1 x2 y2
    set placed {}
    foreach {u v} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        set v [expr {$v * $flip}]
        set px [expr {$x + $mag * ($u * cos($radians) - $v * sin($radians))}]
        set py [expr {$y + $mag * ($u * sin($radians) + $v * cos($radians))}]
        set placed [box_join $placed $px $py $px $py]
    }
    lmap value $placed {expr {round($value)}}
}

# Flush ends (pathtype 0) stop at the end points, the others reach half the width past them.
# A slanted segment is taken as reaching half the width every way, which can only overstate.
proc path_box {xy width pathtype} {
    set half [expr {$width / 2.0}]
    set reach [expr {$pathtype == 0 ? 0 : $half}]
    set box {}
    foreach {x1 y1} [lrange $xy 0 end-2] {x2 y2} [lrange $xy 2 end] {
        if {$y1 == $y2} {
            set box [box_join $box [expr {min($x1, $x2) - $reach}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $reach}] [expr {$y1 + $half}]]
        } elseif {$x1 == $x2} {
            set box [box_join $box [expr {$x1 - $half}] [expr {min($y1, $y2) - $reach}] [expr {$x1 + $half}] [expr {max($y1, $y2) + $reach}]]
        } else {
            set box [box_join $box [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
        }
    }
    return $box
}

# Box of a cell in database units; texts do not count, as in Magic's and KLayout's boxes
proc cell_box {gds cell {trail {}}} {
    global cell_boxes
    if {[info exists cell_boxes($cell)]} {
        return $cell_boxes($cell)
    }
    if {![dict exists $gds cells $cell]} {
        error "cell [lindex $trail end] places $cell, which is not in the file"
    }
    if {$cell in $trail} {
        error "cell $cell contains itself"
    }
    set box {}
    foreach element [dict get $gds cells $cell] {
        set xy [dict get $element xy]
        switch -- [dict get $element kind] {
            shape {
                foreach {x y} $xy {
                    set box [box_join $box $x $y $x $y]
                }
            }
            path {
                set box [box_join $box {*}[path_box $xy [dict get $element width] [dict get $element pathtype]]]
            }
            sref {
                set child [cell_box $gds [dict get $element sname] [list {*}$trail $cell]]
                if {$child ne ""} {
                    set box [box_join $box {*}[box_place $child $element {*}[lrange $xy 0 1]]]
                }
            }
            aref {
                set child [cell_box $gds [dict get $element sname] [list {*}$trail $cell]]
                if {$child eq ""} {
                    continue
                }
                lassign $xy x0 y0 xc yc xr yr
                set columns [dict get $element columns]
                set rows [dict get $element rows]
                foreach column [list 0 [expr {$columns - 1}]] {
                    foreach row [list 0 [expr {$rows - 1}]] {
                        set x [expr {$x0 + $column * ($xc - $x0) / double($columns) + $row * ($xr - $x0) / double($rows)}]
                        set y [expr {$y0 + $column * ($yc - $y0) / double($columns) + $row * ($yr - $y0) / double($rows)}]
                        set box [box_join $box {*}[box_place $child $element $x $y]]
                    }
                }
            }
        }
    }
    set cell_boxes($cell) $box
}

# {x1 y1 x2 y2} in um
proc gds_box {path top} {
    global cell_boxes
    array unset cell_boxes
    set gds [gds_read $path]
    set box [cell_box $gds $top]
    if {$box eq ""} {
        error "$path: cell $top holds no shapes"
    }
    set unit [dict get $gds unit]
    lmap value $box {expr {$value * $unit}}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: gds_box.tcl FILE.gds TOPCELL"
        exit 1
    }
    if {[catch {gds_box {*}$argv} box]} {
        puts stderr "gds_box: $box"
        exit 1
    }
    lassign $box x1 y1 x2 y2
    puts [format "width_um = %.3f" [expr {$x2 - $x1}]]
    puts [format "height_um = %.3f" [expr {$y2 - $y1}]]
    puts [format "area_um2 = %.3f" [expr {($x2 - $x1) * ($y2 - $y1)}]]
}
