# Magic script: draws res_array from cells/res_array_table.tcl into build/layout/res_array.gds

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells res_array_table.tcl]
set output [file join $root build layout res_array.gds]

drc off
snap internal

proc draw {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layers x y} {
    foreach layer $layers {
        draw $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Segment cells, each made in a scratch cell so that only their copies are placed
foreach type {long short} {
    load scratch
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::rppd segment w $segment_width l [set ${type}_length] guard 0 bar 0 vias 0 doports 0
    set segment_cell($type) [cellname list children scratch]
    load res_array
    cellname delete scratch
}

# Geometry (um): segment pitch, row pitch, contact of each segment kind, tracks
# above and below each row, which clear the long segments
set pitch_x 2.0
set pitch_y [expr {$long_length + 11.4}]
set head(long) [expr {$long_length / 2 + 0.36}]
set head(short) [expr {$short_length / 2 + 0.36}]
set track_first [expr {$long_length / 2 + 1.05}]
set track_step 0.6
set column_step 0.8

# Plan: string name and segment kind by place, row by row
set names {}
foreach {name top bottom long short role} $strings {
    lappend names $name
    dict set count $name long $long
    dict set count $name short $short
    dict set port_top $name $top
    dict set port_bottom $name $bottom
}
set columns [places_per_row]
set places [expr {$rows * $columns}]
set fill [expr {$places - [segment_total]}]
dict set count D long $fill
dict set count D short 0
for {set i 0} {$i < $places} {incr i} {
    set plan($i) {}
    set kind($i) long
}

# Point symmetry about the centre: place i and place (places - 1 - i) hold the
# same string and kind, so every string has its centroid in the middle. The
# short segments take the places nearest the centre, and strings with an odd
# count of a kind keep one segment each for the next places, where they pair
# with each other. With an odd number of places, the centre goes to the odd
# string with the fewest segments of the kind.
set half [expr {$places / 2}]
set near {}
for {set i 0} {$i < $half} {incr i} {
    set row [expr {$i / $columns}]
    set column [expr {$i % $columns}]
    lappend near [list [expr {hypot(($row - ($rows - 1) / 2.0) * $pitch_y, ($column - ($columns - 1) / 2.0) * $pitch_x)}] $i]
}
set near [lsort -real -index 0 $near]

proc claim {first second type} {
    global near plan kind places
    set i [lindex $near 0 1]
    set near [lrange $near 1 end]
    set plan($i) $first
    set plan([expr {$places - 1 - $i}]) $second
    set kind($i) $type
    set kind([expr {$places - 1 - $i}]) $type
}

foreach type {long short} {
    set odd($type) {}
    foreach name [list {*}$names D] {
        set n [dict get $count $name $type]
        if {$n % 2} {
            lappend odd($type) [list $n $name]
        }
    }
    set odd($type) [lmap entry [lsort -integer -index 0 $odd($type)] {lindex $entry 1}]
}
if {$places % 2} {
    set type [expr {[llength $odd(short)] % 2 ? "short" : "long"}]
    set centre [expr {$places / 2}]
    set plan($centre) [lindex $odd($type) 0]
    set kind($centre) $type
    set odd($type) [lrange $odd($type) 1 end]
}
foreach name $names {
    for {set n 0} {$n < [dict get $count $name short] / 2} {incr n} {
        claim $name $name short
    }
}
foreach type {short long} {
    if {[llength $odd($type)] % 2} {
        error "an odd number of strings has an odd count of $type segments"
    }
    foreach {first second} $odd($type) {
        claim $first $second $type
    }
}

# Free places go to the row ends, top and bottom rows first
set ends {}
for {set row 0} {$row < $rows / 2} {incr row} {
    lappend ends [expr {$row * $columns}] [expr {$row * $columns + $columns - 1}]
}
set left_over [expr {$fill / 2}]
foreach i $ends {
    if {$left_over == 0} {
        break
    }
    if {$plan($i) eq ""} {
        set plan($i) D
        set plan([expr {$places - 1 - $i}]) D
        incr left_over -1
    }
}

# The pairs of long segments spread evenly over the free places of the first half
set free {}
for {set i 0} {$i < $half} {incr i} {
    if {$plan($i) eq ""} {
        lappend free $i
    }
}
foreach name $names {
    set pairs($name) [expr {[dict get $count $name long] / 2}]
    set taken($name) 0
}
set step 0
foreach i $free {
    incr step
    set best ""
    foreach name $names {
        set lag [expr {double($pairs($name)) * $step / [llength $free] - $taken($name)}]
        if {$best eq "" || $lag > $best_lag} {
            set best $name
            set best_lag $lag
        }
    }
    incr taken($best)
    set plan($i) $best
    set plan([expr {$places - 1 - $i}]) $best
}
foreach name [list {*}$names D] {
    foreach type {long short} {
        set drawn 0
        for {set i 0} {$i < $places} {incr i} {
            if {$plan($i) eq $name && $kind($i) eq $type} {
                incr drawn
            }
        }
        if {$drawn != [dict get $count $name $type]} {
            error "the plan holds $drawn $type segments of $name, the table [dict get $count $name $type]"
        }
    }
}

# Channel tracks from the segments outwards: VSS, then each string with a VSS
# track after it. Side by side, the strings' tracks coupled about 0.1 pF between
# neighbouring loops, and the slow start-up run then stopped on a time step too small.
set track_index [dict create VSS 0]
set index 0
foreach name $names {
    dict set track_index $name [incr index]
    lappend shields [incr index]
}
set last_track [dict get $track_index [lindex $names end]]
set width [expr {($columns + 1) * $pitch_x}]
set left_column [expr {-1.5}]
set right_column [expr {$width + 1.5}]

proc track_y {row side name} {
    global track_index
    return [track_at $row $side [dict get $track_index $name]]
}

proc track_at {row side index} {
    global pitch_y track_first track_step
    set offset [expr {$track_first + $index * $track_step}]
    return [expr {-$row * $pitch_y + ($side eq "top" ? $offset : -$offset)}]
}

# Edge column of a string: the left one grows leftwards, the right one rightwards
proc column_x {edge name} {
    global left_column right_column column_step names
    set k [lsearch -exact $names $name]
    if {$edge eq "left"} {
        return [expr {$left_column - $k * $column_step}]
    }
    return [expr {$right_column + $k * $column_step}]
}

# A segment end down or up to its track; reach(x) is the contact height of the segment at x
proc tap {x row side name} {
    global reach pitch_y
    set y [track_y $row $side $name]
    set centre [expr {-$row * $pitch_y}]
    if {$side eq "top"} {
        draw m1 [expr {$x - 0.15}] [expr {$centre + $reach($x) - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    } else {
        draw m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$centre - $reach($x) + 0.16}]
    }
    via v1 $x $y
}

proc track {x1 x2 row side name} {
    set y [track_y $row $side $name]
    draw m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# M3 up or down an edge column, from a track to another track or to a port end
proc riser {x y1 y2 {port 0}} {
    draw m3 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
    via v2 $x $y1
    if {!$port} {
        via v2 $x $y2
    }
}

# Segments and their strings, row by row. Even rows run left to right, odd rows
# back, and each string's first segment in a row is entered from the top.
set extent_bottom [expr {-($rows - 1) * $pitch_y - $track_first - $last_track * $track_step - 1.5}]
set extent_top [expr {$track_first + $last_track * $track_step + 1.5}]
for {set row 0} {$row < $rows} {incr row} {
    set centre [expr {-$row * $pitch_y}]
    foreach name $names {
        set order($name) {}
    }
    for {set column -1} {$column <= $columns} {incr column} {
        set x [expr {($column + 1) * $pitch_x}]
        if {$column < 0 || $column == $columns} {
            set name D
            set type long
        } else {
            set name $plan([expr {$row * $columns + $column}])
            set type $kind([expr {$row * $columns + $column}])
        }
        box values ${x}um ${centre}um ${x}um ${centre}um
        getcell $segment_cell($type) child 0 0
        set reach($x) $head($type)
        # dummies on VSS at both ends: no current, and LVS drops them as shorted
        if {$name eq "D"} {
            tap $x $row top VSS
            tap $x $row bottom VSS
        } else {
            lappend order($name) $x
        }
    }
    set start [expr {$row % 2 ? "right" : "left"}]
    set finish [expr {$row % 2 ? "left" : "right"}]
    foreach name $names {
        set xs [lsort -real $order($name)]
        if {$row % 2} {
            set xs [lreverse $xs]
        }

        # entry from the edge column on top
        set edge_x [column_x $start $name]
        set far_x [column_x $finish $name]
        if {$row == 0} {
            riser $edge_x [track_y 0 top $name] $extent_top 1
            set port_at($name,top) [list $edge_x $extent_top]
        } else {
            riser $edge_x [track_y $row top $name] $exit_y($name)
        }

        # a string with no segment in the row runs across on its top track
        set side top
        if {[llength $xs] == 0} {
            track $edge_x $far_x $row top $name
        } else {
            tap [lindex $xs 0] $row top $name
            track $edge_x [lindex $xs 0] $row top $name

            # neighbours joined below, then above, in turn
            set side bottom
            for {set k 1} {$k < [llength $xs]} {incr k} {
                set a [lindex $xs [expr {$k - 1}]]
                set b [lindex $xs $k]
                tap $a $row $side $name
                tap $b $row $side $name
                track $a $b $row $side $name
                set side [expr {$side eq "bottom" ? "top" : "bottom"}]
            }

            # exit to the edge column on the far side
            tap [lindex $xs end] $row $side $name
            track [lindex $xs end] $far_x $row $side $name
        }
        set exit_y($name) [track_y $row $side $name]
        if {$row == $rows - 1} {
            riser $far_x $exit_y($name) $extent_bottom 1
            set port_at($name,bottom) [list $far_x $extent_bottom]
        }
    }

    # VSS tracks across the whole row, onto the substrate tie at both ends
    foreach side {top bottom} {
        foreach index [list 0 {*}[lrange $shields 0 end-1]] {
            set y [track_at $row $side $index]
            set x1 [expr {[column_x left [lindex $names end]] - 1.2}]
            set x2 [expr {[column_x right [lindex $names end]] + 1.2}]
            draw m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
            via v1 $x1 $y
            via v1 $x2 $y
        }
    }
}

# Substrate tie around the array, under the VSS track ends
set ring_left [expr {[column_x left [lindex $names end]] - 1.2 - 0.25}]
set ring_right [expr {[column_x right [lindex $names end]] + 1.2 + 0.25}]
set ring_top [expr {$extent_top + 0.8}]
set ring_bottom [expr {$extent_bottom - 0.8}]
set ring 0.5
set inset 0.07
foreach {x1 y1 x2 y2} [list \
    $ring_left $ring_bottom [expr {$ring_left + $ring}] $ring_top \
    [expr {$ring_right - $ring}] $ring_bottom $ring_right $ring_top \
    $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $ring}] \
    $ring_left [expr {$ring_top - $ring}] $ring_right $ring_top] {
    draw psd $x1 $y1 $x2 $y2
    draw m1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}
foreach {x1 y1 x2 y2} [list \
    $ring_left [expr {$ring_bottom + $ring}] [expr {$ring_left + $ring}] [expr {$ring_top - $ring}] \
    [expr {$ring_right - $ring}] [expr {$ring_bottom + $ring}] $ring_right [expr {$ring_top - $ring}] \
    [expr {$ring_left + $ring}] $ring_bottom [expr {$ring_right - $ring}] [expr {$ring_bottom + $ring}] \
    [expr {$ring_left + $ring}] [expr {$ring_top - $ring}] [expr {$ring_right - $ring}] $ring_top] {
    draw psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Ports: string ends on M3, VSS ends dropped onto the tie, VSS on the tie's metal
foreach name $names {
    foreach end {top bottom} {
        lassign $port_at($name,$end) x y
        set port [dict get [expr {$end eq "top" ? $port_top : $port_bottom}] $name]
        if {$port eq "VSS"} {
            set tie_y [expr {$end eq "top" ? $ring_top - 0.25 : $ring_bottom + 0.25}]
            draw m3 [expr {$x - 0.15}] [expr {min($y, $tie_y) - 0.15}] [expr {$x + 0.15}] [expr {max($y, $tie_y) + 0.15}]
            via {v1 v2} $x $tie_y
            draw m2 [expr {$x - 0.15}] [expr {$tie_y - 0.25}] [expr {$x + 0.15}] [expr {$tie_y + 0.25}]
            continue
        }
        box values [expr {$x - 0.15}]um [expr {$y - 0.15}]um [expr {$x + 0.15}]um [expr {$y + 0.15}]um
        label $port FreeSans 0.3 0 0 0 c metal3
        port make
    }
}
box values ${ring_left}um [expr {$ring_top - $ring}]um [expr {$ring_left + 2}]um ${ring_top}um
label VSS FreeSans 0.3 0 0 0 c metal1
port make

select top cell
file mkdir [file dirname $output]
gds write $output
puts "res_array: [box values]"
quit -noprompt
