# Magic script: draws ota_trim into build/layout/ota_trim.gds

set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout ota_trim.gds]

# Sizes in um, as in cells/ota_trim.sch: type, W, L. MS is MSB and MSC, MST is MSN and
# MSS, INVP and INVN the control inverters (MI*P, MI*N), SW the DAC's switches (MD*ON, MD*OF).
set sizes {
    MT     {pmos 12    20}
    M1     {pmos 128   6}
    M3     {nmos 8     100}
    M5     {nmos 9.44  100}
    M5S    {nmos 4     0.45}
    M6     {pmos 8     20}
    MOUT   {pmos 2     2}
    MOUTN  {nmos 2     2}
    MMC    {pmos 2     0.4}
    MEQ    {nmos 1     0.45}
    MS     {nmos 1     0.45}
    MST    {nmos 1     0.45}
    INVP   {pmos 1     0.4}
    INVN   {nmos 0.5   0.45}
    SW     {pmos 1     0.4}
}
# M2 is sized as M1 and M4 as M3. M1 and M2 are split into this many fingers each, M3
# and M4 into this many.
set pair_fingers 8
set load_fingers 2

# DAC rows, bottom up: bit, devices in series, W, L of each. T5 is two rows in parallel,
# one on either side of T4's, and F is the fixed unit, whose last drain is on NY.
set dac {
    H 4 1 200
    F 4 1 200
    0 4 1 200
    1 2 1 200
    2 1 1 200
    3 1 1 100
    5 1 1 50
    4 1 1 50
    5 1 1 50
}

# Hold and Miller capacitors (square cap_cmim, side in um), nulling resistor (rppd)
set cho_side 58
set cc_side 75
set rz_width 1
set rz_length 1540
set rz_segments 10

drc off
snap internal

proc size {name} {
    global sizes
    return [dict get $sizes $name]
}

# Coordinates are rounded to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc draw {layer x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y half} {
    draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 and Via2 with a Metal2 pad big enough for its minimum area
proc stack {x y} {
    square v1 $x $y 0.15
    square m2 $x $y 0.21
    square v2 $x $y 0.15
}

# Device cells, each generated once in a scratch cell and placed by copies
array set generated {}
proc device_cell {kind w l nf gate} {
    global generated
    set key [list $kind $w $l $nf $gate]
    if {![info exists generated($key)]} {
        load scratch
        box values 0 0 0 0
        set top [expr {$gate eq "up"}]
        magic::gencell sg13g2::sg13_hv_$kind device w $w l $l nf $nf guard 0 doports 0 \
            topc $top botc [expr {!$top}] viasrc 0 viadrn 0 viagate 0 conn_gates 0
        set generated($key) [lindex [cellname list children scratch] 0]
        load ota_trim
        cellname delete scratch
    }
    return $generated($key)
}

# A MOS placed with its cell centre at (x, y), sized by a name in the table or by
# {type W L}. Gate "up" puts the gate contact above the channel and the source and
# drain ends below, "down" the other way round.
proc mos {name spec gate x y {nf 1}} {
    global device
    if {[llength $spec] == 1} {
        set spec [size $spec]
    }
    lassign $spec kind w l
    set cell [device_cell $kind $w $l $nf $gate]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    set device($name) [dict create x [grid $x] y [grid $y] w $w l $l nf $nf gate $gate]
}

proc field {name key} {
    global device
    return [dict get $device($name) $key]
}

# x of a contact column: left, right, or middle of a two-finger device
proc column {name side} {
    set x [field $name x]
    set l [field $name l]
    if {[field $name nf] == 2} {
        set step [expr {$l + 0.38}]
    } else {
        set step [expr {$l / 2.0 + 0.19}]
    }
    switch $side {
        left {return [grid [expr {$x - $step}]]}
        right {return [grid [expr {$x + $step}]]}
        middle {return $x}
    }
}

# x of a gate: the only one, or left and right of a two-finger device
proc gate_x {name {side {}}} {
    set x [field $name x]
    if {$side eq ""} {
        return $x
    }
    set step [expr {[field $name l] / 2.0 + 0.19}]
    return [grid [expr {$side eq "left" ? $x - $step : $x + $step}]]
}

# Source and drain ends, and the gate contact's outer edge
proc column_end {name} {
    set half [expr {[field $name w] / 2.0 + 0.025}]
    set y [field $name y]
    return [grid [expr {[field $name gate] eq "up" ? $y - $half : $y + $half}]]
}

proc gate_edge {name} {
    set half [expr {[field $name w] / 2.0 + 0.205}]
    set y [field $name y]
    return [grid [expr {[field $name gate] eq "up" ? $y + $half : $y - $half}]]
}

proc gate_inner {name} {
    set half [expr {[field $name w] / 2.0 + 0.045}]
    set y [field $name y]
    return [grid [expr {[field $name gate] eq "up" ? $y + $half : $y - $half}]]
}

# Metal1 from a column's end to level y; via "v1" lands it on a Metal2 track, "stack" on Metal3
proc sd {name side y {via v1}} {
    set x [column $name $side]
    set end [column_end $name]
    set into [expr {[field $name gate] eq "up" ? 0.3 : -0.3}]
    draw m1 [expr {$x - 0.13}] [expr {$end + $into}] [expr {$x + 0.13}] $y
    switch $via {
        v1 {square v1 $x $y 0.15}
        stack {stack $x $y}
    }
}

# Metal1 from a gate contact to level y, at the gate's x plus an offset along it
proc gate {name y {side {}} {offset 0} {via v1}} {
    set x [expr {[gate_x $name $side] + $offset}]
    draw m1 [expr {$x - 0.15}] [gate_inner $name] [expr {$x + 0.15}] $y
    if {$via eq "v1"} {
        square v1 $x $y 0.15
    }
}

proc track {y x1 x2} {
    draw m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
}

# Metal3 up or down at x, with Via2 at each level listed
proc riser {x levels} {
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    draw m3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
    foreach y $levels {
        square v2 $x $y 0.15
    }
}

# Substrate and well ties: diffusion with a contact strip inset into it
proc tie {kind x1 y1 x2 y2} {
    set inset 0.07
    if {$kind eq "p"} {
        draw hvpsd $x1 $y1 $x2 $y2
        draw hvpsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    } else {
        draw hvnsd $x1 $y1 $x2 $y2
        draw hvnsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

proc label_on {text layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $text FreeSans 0.3 0 0 0 c $layer
    port make
}

load ota_trim
lassign [size M1] kind pair_w pair_l
set pair_w [expr {$pair_w / $pair_fingers}]
lassign [size M3] kind load_w load_l
set load_w [expr {$load_w / $load_fingers}]

# Offset of a contact column from the centre of a one-finger device in the table
proc step {name} {
    return [expr {[lindex [size $name] 2] / 2.0 + 0.19}]
}

# Track pitch; every tie strip is 0.6 um wide
set pitch 0.7

# Columns of the left part: each bit's inverter beside its switch pair, then the
# SEARCH inverter, the switch pair of the extra half step, and the CAL and SHORT inverters
set left_x 1.5
set left_step 2.8
set bits {0 1 2 3 4 5 H}
foreach bit {0 1 2 3 4 5} {
    set inverter_x($bit) [grid [expr {$left_x + 2 * $bit * $left_step}]]
    set switch_x($bit) [grid [expr {$left_x + (2 * $bit + 1) * $left_step}]]
}
set inverter_x(H) [grid [expr {$left_x + 12 * $left_step}]]
set switch_x(H) [grid [expr {$left_x + 13 * $left_step}]]
set inverter_x(C) [grid [expr {$left_x + 14 * $left_step}]]
set inverter_x(S) [grid [expr {$left_x + 15 * $left_step}]]

# Middle part of the small-device rows, then M5 and the output stage
set select_x [grid [expr {$inverter_x(S) + 3.3}]]
set test_x [grid [expr {$select_x + 3.6}]]
set equalise_x [grid [expr {$test_x + 3.2}]]
set m5s_x [grid [expr {$equalise_x + 3.0}]]
set m5_x [grid [expr {$m5s_x + [step M5S] + 1.2 + [step M5]}]]
set moutn_x [grid [expr {$m5_x + [step M5] + 1.2 + [step MOUTN]}]]
set mout_x $moutn_x
set mmc_x [grid [expr {$mout_x - [step MOUT] - 1.2 - [step MMC]}]]
set m6_x [grid [expr {$mout_x + [step MOUT] + 1.3 + [step M6]}]]

# Vertical nets beside the pair: NX and NY on the columns of MEQ
set inn_x $select_x
set nx_x [grid [expr {$equalise_x - [step MEQ]}]]
set ny_x [grid [expr {$equalise_x + [step MEQ]}]]
set ina_x [grid [expr {$equalise_x + 1.4}]]
set vbt_x 25.0

# Input pair, tail source beside it, load fingers, DAC rows (left-aligned)
set pair_step [expr {$pair_l + 0.68 + 0.9}]
set pair_x0 [grid [expr {$ina_x + 3.5 + $pair_l / 2.0 + 0.34}]]
set pair_places [expr {$pair_fingers + 2}]
set pair_end [expr {$pair_x0 + ($pair_places - 1) * $pair_step + $pair_l / 2.0 + 0.34}]
set mt_l [lindex [size MT] 2]
set mt_x [grid [expr {$pair_end + 1.0 + $mt_l / 2.0 + 0.34}]]
set load_x0 [grid [expr {0.5 + $load_l / 2.0 + 0.34}]]
set load_step [expr {$load_l + 0.68 + 1.2}]
set dac_x0 1.0

# Right edge: tie bars just beyond the widest row
set widest [expr {$load_x0 + ($load_fingers - 1) * $load_step + $load_l / 2.0 + 0.34}]
foreach {bit count w l} $dac {
    set widest [expr {max($widest, $dac_x0 + $l + 0.68)}]
}
set widest [expr {max($widest, $mt_x + $mt_l / 2.0 + 0.34, $m6_x + [step M6] + 0.15)}]
set bar_left -1.4
set bar_right [grid [expr {$widest + 1.2}]]

# NMOS band, bottom up: tie, NY track, lower load row, NX track, tie, NX track,
# upper load row, NY track, tie, then the small-device row and M5
set tie_low 0.3
set ny_low [expr {$tie_low + 1.0}]
set load_low_y [expr {$ny_low + 0.65 + $load_w / 2.0 + 0.205}]
set nx_low [expr {$load_low_y + $load_w / 2.0 + 0.025 + 0.65}]
set tie_load [expr {$nx_low + 0.7}]
set nx_high [expr {$tie_load + 0.7}]
set load_high_y [expr {$nx_high + 0.65 + $load_w / 2.0 + 0.025}]
set ny_high [expr {$load_high_y + $load_w / 2.0 + 0.205 + 0.65}]
set tie_nmos [expr {$ny_high + 0.7}]
set level_b [expr {$tie_nmos + 0.75}]
set level_a [expr {$level_b + $pitch}]
set small_nmos_end [expr {$level_a + 0.6}]

# Load: M3 and M4 interdigitated, the two rows mirrored so that both share one centroid
set sequence {}
for {set i 0} {$i < $load_fingers} {incr i} {
    lappend sequence {*}[expr {$i % 2 ? {M4 M3} : {M3 M4}}]
}
set load_rows [list [lrange $sequence 0 [expr {$load_fingers - 1}]] [lrange $sequence $load_fingers end]]
set load_names {}
foreach row {0 1} gate {down up} y [list $load_low_y $load_high_y] {
    set place 0
    foreach role [lindex $load_rows $row] {
        set name L$row$place
        mos $name [list nmos $load_w $load_l] $gate [expr {$load_x0 + $place * $load_step}] $y
        dict set load_role $name $role
        lappend load_names $name
        incr place
    }
}

# Small NMOS row, gates up, source and drain ends level
proc small_nmos {name type_name x {nf 1}} {
    global small_nmos_end
    set w [lindex [size $type_name] 1]
    mos $name $type_name up $x [expr {$small_nmos_end + $w / 2.0 + 0.025}] $nf
}
foreach bit {0 1 2 3 4 5 H C S} {
    small_nmos INVN$bit INVN $inverter_x($bit)
}
small_nmos MS MS $select_x 2
small_nmos MST MST $test_x 2
small_nmos MEQ MEQ $equalise_x
small_nmos M5S M5S $m5s_x
small_nmos M5 M5 $m5_x
small_nmos MOUTN MOUTN $moutn_x

# Gate tracks between the two small-device rows
set top_gate 0
foreach name {INVN0 MS MST MEQ M5S M5 MOUTN} {
    set top_gate [expr {max($top_gate, [gate_edge $name])}]
}
set g0 [expr {$top_gate + 0.65}]
for {set k 1} {$k <= 4} {incr k} {
    set g$k [expr {$g0 + $k * $pitch}]
}

# Test select tracks, under g0 where only M5S, M5 and MOUTN reach higher
set s1 [expr {[gate_edge MST] + 0.65}]
set s2 [expr {$s1 + $pitch}]

set widest_p 0
foreach name {INVP SW MMC MOUT M6} {
    set widest_p [expr {max($widest_p, [lindex [size $name] 1])}]
}
set small_pmos_end [expr {$g4 + 0.65 + $widest_p + 0.23}]

# Small PMOS row, gates down
proc small_pmos {name type_name x {nf 1}} {
    global small_pmos_end
    set w [lindex [size $type_name] 1]
    mos $name $type_name down $x [expr {$small_pmos_end - $w / 2.0 - 0.025}] $nf
}
foreach bit {0 1 2 3 4 5 H C S} {
    small_pmos INVP$bit INVP $inverter_x($bit)
}
foreach bit $bits {
    small_pmos SW$bit SW $switch_x($bit) 2
}
small_pmos MMC MMC $mmc_x
small_pmos MOUT MOUT $mout_x
small_pmos M6 M6 $m6_x

# Tracks above the small PMOS row: drain stacks, DAC bits, NX, NY; then the tie
set p0 [expr {$small_pmos_end + 0.6}]
foreach bit $bits k {1 2 3 4 5 6 7} {
    set bit_level($bit) [expr {$p0 + $k * $pitch}]
}
set p1 $bit_level(0)
set nx_switch [expr {$p0 + 8 * $pitch}]
set ny_switch [expr {$p0 + 9 * $pitch}]
set tie_pmos [expr {$ny_switch + 0.75}]

# Input pair: bottom row gates down, top row gates up, sources and drains in between
set q1 [expr {$tie_pmos + 0.75}]
set q2 [expr {$q1 + $pitch}]
set pair_low_y [expr {$q2 + 0.65 + $pair_w / 2.0 + 0.205}]
set m1 [expr {$pair_low_y + $pair_w / 2.0 + 0.025 + 0.6}]
for {set k 2} {$k <= 5} {incr k} {
    set m$k [expr {$m1 + ($k - 1) * $pitch}]
}
set pair_high_y [expr {$m5 + 0.6 + $pair_w / 2.0 + 0.025}]
set t1 [expr {$pair_high_y + $pair_w / 2.0 + 0.205 + 0.65}]
set t2 [expr {$t1 + $pitch}]
set t3 [expr {$t2 + $pitch}]
set tie_pair [expr {$t3 + 0.75}]

# Common centroid: ABBA over BAAB, M1 as A and M2 as B, a dummy at each end
set top {}
for {set i 0} {$i < $pair_fingers} {incr i} {
    lappend top [lindex {A B B A} [expr {$i % 4}]]
}
set bottom [string map {A B B A} $top]
set pair_rows [list [list D {*}$bottom D] [list D {*}$top D]]
foreach row {0 1} gate {down up} y [list $pair_low_y $pair_high_y] {
    for {set place 0} {$place < $pair_places} {incr place} {
        set name P$row$place
        mos $name [list pmos $pair_w $pair_l] $gate [expr {$pair_x0 + $place * $pair_step}] $y
        dict set pair_role $name [lindex $pair_rows $row $place]
    }
}
mos MT MT up $mt_x $pair_high_y

# DAC rows, gates up. An NWell tie crosses them after the stack that completes half of the
# devices. Without it the middle of the 200 um rows lies more than the 20 um of LU.a from a tie.
set dac_devices 0
foreach {bit count w l} $dac {
    incr dac_devices $count
}
set y [expr {$tie_pair + 1.0}]
set previous_w 0
set placed 0
set row 0
foreach {bit count w l} $dac {
    for {set r 0} {$r < $count} {incr r} {
        if {$previous_w > 0} {
            set y [expr {$y + ($previous_w + $w) / 2.0 + 1.5}]
        } else {
            set y [expr {$y + $w / 2.0 + 0.5}]
        }
        mos D$row.$r [list pmos $w $l] up [expr {$dac_x0 + $l / 2.0 + 0.34}] $y
        set previous_w $w
    }
    incr row
    incr placed $count
    if {![info exists tie_dac] && 2 * $placed >= $dac_devices} {
        set tie_dac [expr {$y + $previous_w / 2.0 + 0.345 + 0.8}]
        set y [expr {$tie_dac + 1.0}]
        set previous_w 0
    }
}
set tie_top [expr {$y + $previous_w / 2.0 + 0.345 + 0.8}]

# Ties: strips across and bars up the sides, whose Metal1 bridges the gap between the
# contact strips. The PMOS ones sit in one NWell with the PMOS.
foreach y [list $tie_low $tie_load $tie_nmos] {
    tie p $bar_left [expr {$y - 0.3}] [expr {$bar_right + 0.6}] [expr {$y + 0.3}]
}
foreach {low high} [list $tie_low $tie_load $tie_load $tie_nmos] {
    foreach x [list $bar_left $bar_right] {
        tie p $x [expr {$low + 0.3}] [expr {$x + 0.6}] [expr {$high - 0.3}]
        draw m1 [expr {$x + 0.07}] $low [expr {$x + 0.53}] $high
    }
}
foreach y [list $tie_pmos $tie_pair $tie_dac $tie_top] {
    tie n $bar_left [expr {$y - 0.3}] [expr {$bar_right + 0.6}] [expr {$y + 0.3}]
}
foreach {low high} [list $tie_pmos $tie_pair $tie_pair $tie_top] {
    foreach x [list $bar_left $bar_right] {
        tie n $x [expr {$low + 0.3}] [expr {$x + 0.6}] [expr {$high - 0.3}]
        draw m1 [expr {$x + 0.07}] $low [expr {$x + 0.53}] $high
    }
}
draw nwell [expr {$bar_left - 0.7}] [expr {$small_pmos_end - $widest_p - 0.55}] \
    [expr {$bar_right + 1.3}] [expr {$tie_top + 1.0}]

# Wiring. Metal1 runs from the devices to horizontal Metal2 tracks, Metal3 runs up and
# down between tracks, Metal4 and above only reach the capacitors.

# Metal1 from a column's gate-side end onto the device's own gate contact
proc gate_tie {name side} {
    set x [column $name $side]
    set y [field $name y]
    set half [expr {[field $name w] / 2.0}]
    set reach [expr {[field $name l] / 2.0 - 0.1}]
    set strip_x [expr {$side eq "left" ? [field $name x] - $reach : [field $name x] + $reach}]
    if {[field $name gate] eq "up"} {
        set from [expr {$y + $half - 0.365}]
        set to [expr {$y + $half + 0.205}]
    } else {
        set from [expr {$y - $half + 0.365}]
        set to [expr {$y - $half - 0.205}]
    }
    draw m1 [expr {min($x - 0.13, $strip_x)}] $from [expr {max($x + 0.13, $strip_x)}] $to
}

proc most {values} {
    return [tcl::mathfunc::max {*}$values]
}

proc least {values} {
    return [tcl::mathfunc::min {*}$values]
}

# Load: gates on NY below and above the rows, M3 drains onto their own gates, sources
# onto the tie between the rows, M4 drains on NX beside that tie. The NY riser stands
# right of the first load gates, so each track runs from its leftmost point to its rightmost.
set reach [dict create $ny_low $ny_x $ny_high $ny_x $nx_low $nx_x $nx_high $nx_x]
foreach name $load_names {
    set low [expr {[field $name gate] eq "down"}]
    set ny_level [expr {$low ? $ny_low : $ny_high}]
    set nx_level [expr {$low ? $nx_low : $nx_high}]
    gate $name $ny_level
    dict lappend reach $ny_level [field $name x]
    sd $name left $tie_load none
    if {[dict get $load_role $name] eq "M3"} {
        gate_tie $name right
    } else {
        sd $name right $nx_level
        dict lappend reach $nx_level [column $name right]
    }
}
foreach level [list $ny_low $ny_high $nx_low $nx_high] {
    track $level [least [dict get $reach $level]] [most [dict get $reach $level]]
}

# Small NMOS row: sources down onto the tie, drains to stacks or tracks below the row
foreach bit {0 1 2 3 4 5 H C S} {
    sd INVN$bit left $tie_nmos none
    sd INVN$bit right $level_a none
}
sd MS left $level_b none
sd MS middle $level_a stack
sd MS right $level_a

# sel from MS to MST, INA from MST under MEQ to its riser
sd MST left $level_b none
sd MST middle $level_a
track $level_a [column MS right] [column MST middle]
sd MST right $level_b
track $level_b [column MST right] $ina_x

sd MEQ left $level_a stack
sd MEQ right $level_a stack
sd M5S left $tie_nmos none
sd M5S right $level_b
sd M5 left $level_b
track $level_b [column M5S right] [column M5 left]
sd M5 right $level_b
sd MOUTN left $level_b
track $level_b [column M5 right] [column MOUTN left]
sd MOUTN right $level_a stack

# Small PMOS row: inverter sources up onto the tie, drains to stacks above the row
foreach bit {0 1 2 3 4 5 H C S} {
    sd INVP$bit left $tie_pmos none
    sd INVP$bit right $p0 none
}
foreach bit $bits {
    sd SW$bit middle $bit_level($bit)
}
foreach bit {0 1 2 3 4} {
    sd SW$bit left $nx_switch
    sd SW$bit right $ny_switch
}
# the MSB steers the other way, and the half step's off side goes to VSS
sd SW5 left $ny_switch
sd SW5 right $nx_switch
sd SWH left $ny_switch
sd SWH right $p0 stack
track $nx_switch [column SW0 left] $nx_x
track $ny_switch [column SW0 right] $ny_x
sd MMC left $p0 stack
sd MMC right $p1
sd MOUT left $p1
sd MOUT right $p0 stack
sd M6 left $p1
sd M6 right $tie_pmos none
track $p1 [column MMC right] [column M6 left]

# Inverters: input straight from the NMOS gate to the PMOS gate, output on Metal3
# from the NMOS drain to the PMOS drain
foreach bit {0 1 2 3 4 5 H C S} {
    set x $inverter_x($bit)
    draw m1 [expr {$x - 0.15}] [gate_inner INVN$bit] [expr {$x + 0.15}] [gate_inner INVP$bit]
    set output_x($bit) [column INVP$bit right]
    stack $output_x($bit) $level_a
    stack $output_x($bit) $p0
}

# Switch gates: the left one is the bit's inverted input, the right one the input itself
foreach bit {0 1 2 3 4 5} {
    set x $inverter_x($bit)
    riser $output_x($bit) [list $level_a $g1 $p0]
    track $g1 $output_x($bit) [gate_x SW$bit left]
    gate SW$bit $g1 left
    square v1 $x $g2 0.15
    track $g2 $x [gate_x SW$bit right]
    gate SW$bit $g2 right
}

# SEARCH: searchb turns M5 off and steers the half step, SEARCH detaches the Miller cap
riser $output_x(H) [list $level_a $g1 $p0]
gate SWH $g1 left
gate M5S $g1
track $g1 $output_x(H) [gate_x M5S]
square v1 $inverter_x(H) $g2 0.15
gate SWH $g2 right
gate MMC $g2
track $g2 $inverter_x(H) [gate_x MMC]

# CAL: calb and CAL select the input and open the output switch
riser $output_x(C) [list $level_a $g3 $p0]
gate MS $g3 left
gate MOUTN $g3
track $g3 $output_x(C) [gate_x MOUTN]
square v1 $inverter_x(C) $g4 0.15
gate MS $g4 right
gate MOUT $g4
track $g4 $inverter_x(C) [gate_x MOUT]

# SHORT: shortb and SHORT pick INC or INA for the CAL input
riser $output_x(S) [list $level_a $s1 $p0]
track $s1 $output_x(S) [gate_x MST left]
gate MST $s1 left
square v1 $inverter_x(S) $s2 0.15
track $s2 $inverter_x(S) [gate_x MST right]
gate MST $s2 right

# M5's gate on NX, near its left end; MEQ and M6 gates are ports
set m5_gate_offset [expr {[column M5 left] + 1.5 - [field M5 x]}]
gate M5 $g0 {} $m5_gate_offset
track $g0 $nx_x [expr {[field M5 x] + $m5_gate_offset}]
gate MEQ [expr {[gate_edge MEQ] + 0.6}] {} 0 none
gate M6 [expr {[gate_edge M6] - 0.6}] {} 0 none

# Input pair: gates to inn and INA on both sides, sources on the tail track, drains on NX
# and NY, the bottom row's below the tail track and the top row's above it
foreach level [list $q1 $q2 $t1 $t2 $m1 $m2 $m3 $m4 $m5] {
    dict set reach $level {}
}
foreach row {0 1} {
    for {set place 0} {$place < $pair_places} {incr place} {
        set name P$row$place
        set role [dict get $pair_role $name]
        if {$role eq "D"} {
            gate_tie $name left
            gate_tie $name right
            gate $name [expr {$row ? $tie_pair : $tie_pmos}] {} 0 none
            continue
        }
        if {$role eq "A"} {
            set gate_level [expr {$row ? $t1 : $q2}]
            set drain_level [expr {$row ? $m5 : $m1}]
        } else {
            set gate_level [expr {$row ? $t2 : $q1}]
            set drain_level [expr {$row ? $m4 : $m2}]
        }
        gate $name $gate_level
        dict lappend reach $gate_level [field $name x]
        sd $name left $m3
        sd $name right $drain_level
        dict lappend reach $drain_level [column $name right]
    }
}
track $q2 $inn_x [most [dict get $reach $q2]]
track $t1 $inn_x [most [dict get $reach $t1]]
track $q1 $ina_x [most [dict get $reach $q1]]
track $t2 $ina_x [most [dict get $reach $t2]]
track $m1 $ny_x [most [dict get $reach $m1]]
track $m5 $ny_x [most [dict get $reach $m5]]
track $m2 $nx_x [most [dict get $reach $m2]]
track $m4 $nx_x [most [dict get $reach $m4]]

# Tail source: drain on the tail track, source across to the tie bar on the right
gate MT $t3
sd MT left $m3
track $m3 [column P01 left] [column MT left]
sd MT right $m3 none
draw m1 [column MT right] [expr {$m3 - 0.15}] [expr {$bar_right + 0.3}] [expr {$m3 + 0.15}]
track $t3 $vbt_x [field MT x]

# DAC rows: gates on the VBT line, series devices joined end to end, the first device's
# free end on VDD and the last one's on the bit's vertical line to its switches. Both rows
# of T5 share one line, and F's line ends on the NY track of the switches.
set row 0
foreach {bit count w l} $dac {
    if {![info exists vertical_x($bit)]} {
        set vertical_x($bit) [grid [expr {-2.2 - [array size vertical_x] * $pitch}]]
    }
    for {set r 0} {$r < $count} {incr r} {
        set name D$row.$r
        set level [expr {[gate_inner $name] + 0.15}]
        gate $name $level {} [expr {$vbt_x - [field $name x]}]
        set top_vbt $level
        set column_y($name) [grid [expr {[field $name y] - 0.095}]]
    }
    # the joint with the next device is on the right when an odd number of devices follow
    for {set r 0} {$r < $count - 1} {incr r} {
        set side [expr {($count - 1 - $r) % 2 ? "right" : "left"}]
        set x [column D$row.$r $side]
        set y1 $column_y(D$row.$r)
        set y2 $column_y(D$row.[expr {$r + 1}])
        square v1 $x $y1 0.15
        square v1 $x $y2 0.15
        draw m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    }
    set first D$row.0
    if {$count % 2} {
        draw m1 [column $first right] [expr {$column_y($first) - 0.15}] [expr {$bar_right + 0.3}] [expr {$column_y($first) + 0.15}]
    } else {
        draw m1 [expr {$bar_left + 0.3}] [expr {$column_y($first) - 0.15}] [column $first left] [expr {$column_y($first) + 0.15}]
    }
    set last D$row.[expr {$count - 1}]
    set x [column $last left]
    set y $column_y($last)
    square v1 $x $y 0.15
    track $y $x $vertical_x($bit)
    if {$bit eq "F"} {
        riser $vertical_x($bit) [list $y $ny_switch]
        track $ny_switch $vertical_x($bit) [column SW0 right]
    } else {
        riser $vertical_x($bit) [list $y $bit_level($bit)]
        track $bit_level($bit) $vertical_x($bit) [column SW$bit middle]
    }
    incr row
}
draw m2 [expr {$vbt_x - 0.15}] [expr {$t3 - 0.15}] [expr {$vbt_x + 0.15}] [expr {$top_vbt + 0.15}]

# Vertical nets
riser $inn_x [list $level_a $q2 $t1]
riser $ina_x [list $level_b $q1 $t2]
riser [column MOUTN left] [list $level_b $p1]
riser [column SWH right] [list $tie_nmos $p0]
stack [column SWH right] $tie_nmos

# Capacitors and nulling resistor below the NMOS band: RZ from the NX line, then CC and CHO
proc capacitor {side x y} {
    load scratch
    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim cap w $side l $side wmax 75 lmax 75 doports 0
    set cell [lindex [cellname list children scratch] 0]
    load ota_trim
    cellname delete scratch
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# Via stack from Metal1 up to Metal5 with pads for the minimum areas
proc climb {x y {from 1} {to 5}} {
    for {set k $from} {$k < $to} {incr k} {
        square v$k $x $y 0.15
        if {$k > $from} {
            square m$k $x $y 0.21
        }
    }
}

# TopVia1 with its Metal5 and TopMetal1 landing
proc top_via {x y} {
    square m5 $x $y 0.9
    square v5 $x $y 0.45
    square m6 $x $y 0.9
}

set segment_l [expr {double($rz_length) / $rz_segments}]
load scratch
box values 0 0 0 0
magic::gencell sg13g2::rppd segment w $rz_width l $segment_l guard 0 bar 0 vias 0 doports 0
set segment_cell [lindex [cellname list children scratch] 0]
load ota_trim
cellname delete scratch

set rz_top -1.5
set rz_y [grid [expr {$rz_top - $segment_l / 2.0 - 0.61}]]
set head [expr {$segment_l / 2.0 + 0.2}]
set segment_pitch [expr {$rz_width + 1.0}]
for {set k 0} {$k < $rz_segments} {incr k} {
    set segment_x($k) [grid [expr {$nx_x + $k * $segment_pitch}]]
    box values $segment_x($k)um ${rz_y}um $segment_x($k)um ${rz_y}um
    getcell $segment_cell child 0 0
}

# Segment heads are joined below, then above, in turn; M1 pads carry the vias at both ends
proc head_bar {x1 x2 side} {
    global rz_y head rz_width
    set half [expr {$rz_width / 2.0 - 0.02}]
    if {$side eq "top"} {
        draw m1 [expr {$x1 - $half}] [expr {$rz_y + $head}] [expr {$x2 + $half}] [expr {$rz_y + $head + 0.3}]
    } else {
        draw m1 [expr {$x1 - $half}] [expr {$rz_y - $head}] [expr {$x2 + $half}] [expr {$rz_y - $head - 0.3}]
    }
}
for {set k 0} {$k < $rz_segments - 1} {incr k} {
    head_bar $segment_x($k) $segment_x([expr {$k + 1}]) [expr {$k % 2 ? "top" : "bottom"}]
}
set last [expr {$rz_segments - 1}]
set free_side [expr {$rz_segments % 2 ? "bottom" : "top"}]
if {$free_side ne "top"} {
    error "ota_trim: give RZ an even number of segments, so that both its ends are on top"
}
head_bar $segment_x(0) $segment_x(0) top
head_bar $segment_x($last) $segment_x($last) top
set rz_head_y [expr {$rz_y + $head + 0.15}]
stack $nx_x $rz_head_y

set cap_top -3.0
set cc_half [expr {$cc_side / 2.0 + 0.6}]
set cho_half [expr {$cho_side / 2.0 + 0.6}]
set cc_x [grid [expr {$segment_x($last) + 2.2 + $cc_half}]]
set cc_y [grid [expr {$cap_top - $cc_half}]]
set cho_x [grid [expr {$cc_x + $cc_half + 2.0 + $cho_half}]]
set cho_y [grid [expr {$cap_top - $cho_half}]]
capacitor $cc_side $cc_x $cc_y
capacitor $cho_side $cho_x $cho_y

# xz: the resistor's far end up to CC's top plate
set xz_x $segment_x($last)
climb $xz_x $rz_head_y
top_via $xz_x $rz_head_y
draw m6 [expr {$xz_x - 0.9}] [expr {$rz_head_y - 0.9}] [expr {$cc_x - $cc_side / 2.0 + 2.0}] [expr {$rz_head_y + 0.9}]
draw m6 [expr {$cc_x - $cc_side / 2.0 + 0.2}] [expr {$rz_head_y - 0.9}] [expr {$cc_x - $cc_side / 2.0 + 2.0}] [expr {$cap_top - 2.0}]

# mc: MMC's drain down to a tab on CC's bottom plate, with a Metal4 step across
set jog_y -1.0
set mc_x [column MMC left]
set tab_x [grid [expr {$cc_x + $cc_half - 2.0}]]
riser $mc_x [list $p0]
draw m3 [expr {$mc_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$mc_x + 0.15}] $p0
square v3 $mc_x $jog_y 0.15
draw m4 [expr {$tab_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$mc_x + 0.15}] [expr {$jog_y + 0.15}]
square v4 $tab_x $jog_y 0.15
draw m5 [expr {$tab_x - 0.5}] [expr {$cap_top - 0.5}] [expr {$tab_x + 0.5}] [expr {$jog_y + 0.25}]

# OUT: MOUTN's and MOUT's drains, and down onto CHO's top plate
set out_x [column MOUTN right]
if {abs($out_x - $cho_x) > $cho_side / 2.0 - 2.0} {
    error "ota_trim: the OUT line misses CHO; move CHO under x = $out_x"
}
riser $out_x [list $level_a $p0]
draw m3 [expr {$out_x - 0.15}] [expr {$jog_y - 0.15}] [expr {$out_x + 0.15}] $level_a
climb $out_x $jog_y 3
top_via $out_x $jog_y
draw m6 [expr {$out_x - 0.9}] [expr {$cap_top - 2.0}] [expr {$out_x + 0.9}] $jog_y

# CHO's bottom plate up to the lowest tie, on VSS. The tap is on CHO's left side
# because its right side passes the end of the tie.
set vss_x [grid [expr {$cho_x - $cho_half + 2.0}]]
draw m5 [expr {$vss_x - 0.5}] [expr {$cap_top - 0.5}] [expr {$vss_x + 0.5}] [expr {$tie_low + 0.25}]
climb $vss_x $tie_low

# NX and NY from the resistor and the load up to the pair
riser $nx_x [list $rz_head_y $nx_low $nx_high $level_a $g0 $nx_switch $m2 $m4]
riser $ny_x [list $ny_low $ny_high $level_a $ny_switch $m1 $m5]

# Ports
set tie_h 0.23
label_on VSS metal1 $bar_left [expr {$tie_low - $tie_h}] [expr {$bar_left + 2}] [expr {$tie_low + $tie_h}]
label_on VDD metal1 $bar_left [expr {$tie_top - $tie_h}] [expr {$bar_left + 2}] [expr {$tie_top + $tie_h}]
foreach bit {0 1 2 3 4 5} {
    set x $inverter_x($bit)
    label_on T$bit metal1 [expr {$x - 0.15}] [expr {$g2 - 0.15}] [expr {$x + 0.15}] [expr {$g2 + 0.15}]
}
set x $inverter_x(H)
label_on SEARCH metal1 [expr {$x - 0.15}] [expr {$g0 - 0.15}] [expr {$x + 0.15}] [expr {$g0 + 0.15}]
set x $inverter_x(C)
label_on CAL metal1 [expr {$x - 0.15}] [expr {$g0 - 0.15}] [expr {$x + 0.15}] [expr {$g0 + 0.15}]
set x $inverter_x(S)
label_on SHORT metal1 [expr {$x - 0.15}] [expr {$g0 - 0.15}] [expr {$x + 0.15}] [expr {$g0 + 0.15}]
set y [expr {[gate_edge MEQ] + 0.45}]
label_on EQ metal1 [expr {$equalise_x - 0.15}] [expr {$y - 0.15}] [expr {$equalise_x + 0.15}] [expr {$y + 0.15}]
set y [expr {[gate_edge M6] - 0.45}]
label_on VBL metal1 [expr {$m6_x - 0.15}] [expr {$y - 0.15}] [expr {$m6_x + 0.15}] [expr {$y + 0.15}]
label_on VBT metal2 [expr {$vbt_x - 0.15}] [expr {$t3 - 0.15}] [expr {$vbt_x + 0.15}] [expr {$t3 + 0.15}]
foreach {port name} {INB MS INC MST} {
    set x [column $name left]
    label_on $port metal1 [expr {$x - 0.13}] [expr {$level_b - 0.15}] [expr {$x + 0.13}] [expr {$level_b + 0.15}]
}
foreach {port x y} [list INA $ina_x $q1 OUT $out_x $level_a NX $nx_x $level_a NY $ny_x $level_a] {
    label_on $port metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

select top cell
file mkdir [file dirname $output]
gds write $output
puts "ota_trim: [box values]"
quit -noprompt
