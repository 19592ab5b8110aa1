# Small GDSII writer for test layouts described in text
#
# A description has one command a line, coordinates in um, '#' starting a comment:
#   units UM                               database unit (default 0.001)
#   cell NAME                              following shapes go into NAME
#   rect LAYER X1 Y1 X2 Y2                 BOUNDARY
#   box LAYER X1 Y1 X2 Y2                  BOX record
#   polygon LAYER X Y X Y ...              BOUNDARY, closed by the writer
#   path LAYER WIDTH TYPE X Y X Y ...      PATH of pathtype 0 or 2
#   sref CELL X Y ?ANGLE? ?mirror?
#   aref CELL X Y COLUMNS ROWS DX DY ?ANGLE? ?mirror?
# LAYER is a name from the layer table given to write_gds, or LAYER/DATATYPE.

proc gds_record {type datatype {payload {}}} {
    return "[binary format Scc [expr {4 + [string length $payload]}] $type $datatype]$payload"
}

proc gds_string {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

proc gds_real8 {value} {
    if {$value == 0} {
        return [binary format II 0 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set fraction [expr {wide(round($value * 72057594037927936.0))}]
    set high [expr {($sign << 31) | ($exponent << 24) | ($fraction >> 32)}]
    binary format II $high [expr {$fraction & 0xffffffff}]
}

proc gds_xy {points} {
    gds_record 0x10 3 [binary format I* $points]
}

proc gds_layer {layer_table name} {
    if {[regexp {^(\d+)/(\d+)$} $name -> layer datatype]} {
        return [list $layer $datatype]
    }
    if {![dict exists $layer_table $name]} {
        error "unknown layer $name"
    }
    dict get $layer_table $name
}

proc gds_reference {fields} {
    lassign $fields angle mirror
    set data ""
    append data [gds_record 0x1a 1 [binary format S [expr {$mirror eq "mirror" ? 0x8000 : 0}]]]
    if {$angle ne "" && $angle != 0} {
        append data [gds_record 0x1c 5 [gds_real8 $angle]]
    }
    return $data
}

# Write the GDS for the description in description_path; layer_table maps names to {layer datatype}.
proc write_gds {description_path gds_path layer_table} {
    set channel [open $description_path]
    set lines [split [read $channel] \n]
    close $channel

    set unit 0.001
    set cells {}
    set cell {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set command [lindex $fields 0]
        set arguments [lrange $fields 1 end]
        if {$command eq "units"} {
            set unit [lindex $arguments 0]
            continue
        }
        if {$command eq "cell"} {
            set cell [lindex $arguments 0]
            lappend cells $cell
            set body($cell) ""
            continue
        }
        if {$cell eq ""} {
            error "$description_path line $number: shape before any cell"
        }
        set to_dbu [list apply {{unit values} {
            lmap value $values {expr {round($value / $unit)}}
        }} $unit]
        switch -- $command {
            rect - box {
                lassign [gds_layer $layer_table [lindex $arguments 0]] layer datatype
                lassign [{*}$to_dbu [lrange $arguments 1 4]] x1 y1 x2 y2
                set points [list $x1 $y1 $x1 $y2 $x2 $y2 $x2 $y1 $x1 $y1]
                if {$command eq "rect"} {
                    append body($cell) [gds_record 0x08 0] [gds_record 0x0d 2 [binary format S $layer]] \
                        [gds_record 0x0e 2 [binary format S $datatype]]
                } else {
                    append body($cell) [gds_record 0x2d 0] [gds_record 0x0d 2 [binary format S $layer]] \
                        [gds_record 0x2e 2 [binary format S $datatype]]
                }
                append body($cell) [gds_xy $points] [gds_record 0x11 0]
            }
            polygon {
                lassign [gds_layer $layer_table [lindex $arguments 0]] layer datatype
                set points [{*}$to_dbu [lrange $arguments 1 end]]
                lappend points {*}[lrange $points 0 1]
                append body($cell) [gds_record 0x08 0] [gds_record 0x0d 2 [binary format S $layer]] \
                    [gds_record 0x0e 2 [binary format S $datatype]] [gds_xy $points] [gds_record 0x11 0]
            }
            path {
                lassign [gds_layer $layer_table [lindex $arguments 0]] layer datatype
                lassign [{*}$to_dbu [lrange $arguments 1 1]] width
                set points [{*}$to_dbu [lrange $arguments 3 end]]
                append body($cell) [gds_record 0x09 0] [gds_record 0x0d 2 [binary format S $layer]] \
                    [gds_record 0x0e 2 [binary format S $datatype]] \
                    [gds_record 0x21 2 [binary format S [lindex $arguments 2]]] \
                    [gds_record 0x0f 3 [binary format I $width]] [gds_xy $points] [gds_record 0x11 0]
            }
            sref {
                lassign $arguments child x y
                append body($cell) [gds_record 0x0a 0] [gds_record 0x12 6 [gds_string $child]] \
                    [gds_reference [lrange $arguments 3 4]] \
                    [gds_xy [{*}$to_dbu [list $x $y]]] [gds_record 0x11 0]
            }
            aref {
                lassign $arguments child x y columns rows dx dy
                set corners [list $x $y [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]
                append body($cell) [gds_record 0x0b 0] [gds_record 0x12 6 [gds_string $child]] \
                    [gds_reference [lrange $arguments 7 8]] \
                    [gds_record 0x13 2 [binary format SS $columns $rows]] \
                    [gds_xy [{*}$to_dbu $corners]] [gds_record 0x11 0]
            }
            default {
                error "$description_path line $number: unknown command $command"
            }
        }
    }

    set date [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set data [gds_record 0x00 2 [binary format S 600]]
    append data [gds_record 0x01 2 $date] [gds_record 0x02 6 [gds_string test]] \
        [gds_record 0x03 5 "[gds_real8 $unit][gds_real8 [expr {$unit * 1e-6}]]"]
    foreach cell $cells {
        append data [gds_record 0x05 2 $date] [gds_record 0x06 6 [gds_string $cell]] $body($cell) \
            [gds_record 0x07 0]
    }
    append data [gds_record 0x04 0]

    file mkdir [file dirname $gds_path]
    set channel [open $gds_path wb]
    puts -nonewline $channel $data
    close $channel
    return $gds_path
}
