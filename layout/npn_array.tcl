# Magic script: draws npn_array from cells/npn_array_table.tcl into build/layout/npn_array.gds

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells npn_array_table.tcl]
set output [file join $root build layout npn_array.gds]

drc off
snap internal
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
if {[cellname list exists npn13G2] eq 0} {
    error "the kit's npn13G2 was not read"
}
load npn_array

proc draw {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Units share their substrate rings, so the pitch is the ring's outer size less one ring width
set pitch_x 5.8
set pitch_y 6.21
set columns [expr {[llength [lindex [split [string trim $plan] "\n"] 0]]}]
set rows [expr {[llength $plan] / $columns}]

# M3 tracks of a row, as offsets from the emitter
array set track {VSS 0 A 1.6 C 2.4 P -1.6 K -2.4}
foreach {letter prefix node} $groups {
    set net($letter) $node
    set letter_of($node) $letter
}

# Units
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set letter [lindex $plan [expr {$row * $columns + $column}]]
        set x [expr {$column * $pitch_x}]
        set y [expr {-$row * $pitch_y}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell npn13G2 child 0 0

        # base (bottom bar) and collector (top bar) joined on the right
        draw m1 [expr {$x + 0.95}] [expr {$y - 1.26}] [expr {$x + 1.45}] [expr {$y - 1.02}]
        draw m1 [expr {$x + 0.9}] [expr {$y + 1.01}] [expr {$x + 1.45}] [expr {$y + 1.25}]
        draw m1 [expr {$x + 1.15}] [expr {$y - 1.26}] [expr {$x + 1.45}] [expr {$y + 1.25}]

        # emitter up to the VSS track
        draw v2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]

        if {$net($letter) eq "VSS"} {
            # dummy: base and collector onto the emitter, all on VSS as in the schematic
            draw m1 [expr {$x + 0.3}] [expr {$y - 0.15}] [expr {$x + 1.2}] [expr {$y + 0.15}]
        } else {
            set ytrack [expr {$y + $track($net($letter))}]
            draw v1 [expr {$x + 1.15}] [expr {$y - 0.15}] [expr {$x + 1.45}] [expr {$y + 0.15}]
            draw m2 [expr {$x + 1.15}] [expr {min($y, $ytrack) - 0.15}] [expr {$x + 1.45}] [expr {max($y, $ytrack) + 0.15}]
            draw v2 [expr {$x + 1.15}] [expr {$ytrack - 0.15}] [expr {$x + 1.45}] [expr {$ytrack + 0.15}]
        }
    }
}

# Substrate contacts on the outer rings of the outermost units, inside the kit's pSD.
# Magic centres the cuts in each contact box, so the strips stop short of the corners.
set left -3.15
set right [expr {($columns - 1) * $pitch_x + 3.15}]
set top 3.58
set bottom [expr {-($rows - 1) * $pitch_y - 3.13}]
set ring 0.5
set inset 0.07
foreach {x1 y1 x2 y2} [list \
    $left $bottom [expr {$left + $ring}] $top \
    [expr {$right - $ring}] $bottom $right $top \
    $left $bottom $right [expr {$bottom + $ring}] \
    $left [expr {$top - $ring}] $right $top] {
    draw psd $x1 $y1 $x2 $y2
    draw m1 [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}
foreach {x1 y1 x2 y2} [list \
    $left [expr {$bottom + $ring}] [expr {$left + $ring}] [expr {$top - $ring}] \
    [expr {$right - $ring}] [expr {$bottom + $ring}] $right [expr {$top - $ring}] \
    [expr {$left + $ring}] $bottom [expr {$right - $ring}] [expr {$bottom + $ring}] \
    [expr {$left + $ring}] [expr {$top - $ring}] [expr {$right - $ring}] $top] {
    draw psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
}

# Node trunks on M2, right of the tie
set trunk_width 0.8
set trunk_step 1.8
set trunk_start [expr {$right + 1.2}]
set at $trunk_start
foreach node {A C P K} {
    set trunk($node) $at
    set at [expr {$at + $trunk_step}]
}

# Row tracks: VSS onto the tie at both ends, nodes to their trunks
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {-$row * $pitch_y}]
    draw m3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    foreach x [list [expr {$left + 0.1}] [expr {$right - 0.4}]] {
        draw v1 $x [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        draw v2 $x [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
    }
    set letters [lrange $plan [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    foreach node {A C P K} {
        if {$letter_of($node) ni $letters} {
            continue
        }
        set ytrack [expr {$y + $track($node)}]
        set x $trunk($node)
        draw m3 $left [expr {$ytrack - 0.15}] [expr {$x + $trunk_width}] [expr {$ytrack + 0.15}]
        draw v2 [expr {$x + 0.25}] [expr {$ytrack - 0.15}] [expr {$x + 0.55}] [expr {$ytrack + 0.15}]
        lappend reach($node) $ytrack
    }
}

foreach node {A C P K} {
    set x $trunk($node)
    set low [expr {[tcl::mathfunc::min {*}$reach($node)] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$reach($node)] + 0.4}]
    draw m2 $x $low [expr {$x + $trunk_width}] $high
    box values ${x}um [expr {$high - 0.8}]um [expr {$x + $trunk_width}]um ${high}um
    label $node FreeSans 0.5 0 0 0 c metal2
    port make
}
box values ${left}um [expr {$top - $ring}]um [expr {$left + 2}]um ${top}um
label VSS FreeSans 0.5 0 0 0 c metal1
port make

select top cell
file mkdir [file dirname $output]
gds write $output
puts "npn_array: [box values]"
quit -noprompt
