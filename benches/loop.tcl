#!/usr/bin/env tclsh
# loop: each loop of the core broken at its transconductor gate, the other two closed

# Each loop is broken at its transconductor's gate, the one node that every path of the loop
# passes through, including ota_trim's own bias line: the amplifier keeps its output net and
# the transconductor in the mirror takes a new net, which the bench drives. Each loop: the
# amplifier output (the transconductor's gate), the net that replaces it on the mirror, and
# the gate line that the transconductor drives.
set mirror xmir
set loops {
    ptat {gp gp_drive vgp}
    ctat {gc gc_drive vgc}
    tlnt {gt gt_drive vgt}
}
set bias_line vba

# bgr's ports: logic inputs held low (powered up, no calibration, zero trim), the rest on
# their own nets
set held_low {pd cal short search eq strobe t0 t1 t2 t3 t4 t5}
set own_nets {vdd vref ibn0 ibn1 ibn2 ibn3 ibp0 ibp1 bgok dec}

set sweep {dec 20 10m 100meg}
set ngspice_seconds 540

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools subckt_copy.tcl]

proc fail {message} {
    puts stderr "loop: $message"
    exit 1
}

# Linear interpolation against log frequency
proc at_frequency {frequencies values frequency} {
    set target [expr {log10($frequency)}]
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set low [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
        set high [expr {log10([lindex $frequencies $index])}]
        if {$target >= $low && $target <= $high} {
            set fraction [expr {($target - $low) / ($high - $low)}]
            set before [lindex $values [expr {$index - 1}]]
            return [expr {$before + $fraction * ([lindex $values $index] - $before)}]
        }
    }
    error "$frequency Hz is outside the sweep"
}

# Frequency where values fall through level, the first or the last time, or "" if never
proc falls_through {frequencies values level which} {
    set found ""
    for {set index 1} {$index < [llength $values]} {incr index} {
        set before [lindex $values [expr {$index - 1}]]
        set after [lindex $values $index]
        if {$before >= $level && $after < $level} {
            set low [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
            set high [expr {log10([lindex $frequencies $index])}]
            set found [expr {10 ** ($low + ($before - $level) / ($before - $after) * ($high - $low))}]
            if {$which eq "first"} {
                return $found
            }
        }
    }
    return $found
}

# Columns of a wrdata file, which repeats the frequency before every vector
proc read_columns {path count} {
    if {![file isfile $path]} {
        fail "$path was not written"
    }
    set columns [lrepeat [expr {$count + 1}] {}]
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 * $count} {
            close $channel
            fail "$path line $number: [llength $fields] columns, expected [expr {2 * $count}]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                close $channel
                fail "$path line $number: '$field' is not a number"
            }
        }
        lset columns 0 end+1 [lindex $fields 0]
        for {set vector 0} {$vector < $count} {incr vector} {
            lset columns [expr {$vector + 1}] end+1 [lindex $fields [expr {2 * $vector + 1}]]
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 20} {
        fail "$path: [llength [lindex $columns 0]] points, the sweep did not finish"
    }
    return $columns
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set; run the bench through signoff"
}
set directory $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# The row's temperature comes as SIGNOFF_TEMP and as the header's .temp, which the deck uses
if {![regexp -line {^\.temp\s+(\S+)} [read_text $header] -> temperature]
        || ![info exists env(SIGNOFF_TEMP)] || $temperature != $env(SIGNOFF_TEMP)} {
    fail "the header's .temp does not match SIGNOFF_TEMP"
}

# Copy of bgr with the three breaks
set source_path [file join $root spice bgr.spice]
if {![file isfile $source_path]} {
    fail "$source_path: no such file"
}
set text [read_text $source_path]
if {[catch {subckt_nets $text bgr} nets]} {
    fail "$source_path: $nets"
}
set renames {}
foreach {loop entry} $loops {
    lassign $entry gate driven line
    foreach net [list $gate $line] {
        if {$net ni $nets} {
            fail "$source_path: bgr has no net $net"
        }
    }
    lappend renames [list $mirror $gate $driven]
    if {"drive_$loop" in $nets} {
        fail "$source_path: bgr already has a net drive_$loop"
    }
}
if {[catch {copy_subckt $text bgr bgr_loop $renames} lines]} {
    fail "$source_path: $lines"
}

# A broken loop takes its DC level through the inductor and its AC drive through the
# capacitor. A closed one is shorted by the resistor, and its capacitor is left negligible.
# The open resistor is 1 Tohm, not more: at 1e15 the DC solver failed at fast and 85 C, fell
# back to a transient op in which the 1 GH inductor carries nothing, and left the PTAT loop's
# gate at 0.05 V.
set breaks {}
foreach {loop entry} $loops {
    lassign $entry gate driven line
    lappend breaks "lbreak_$loop $gate $driven 1g"
    lappend breaks "rclose_$loop $gate $driven {break_$loop ? 1e12 : 1e-3}"
    lappend breaks "cbreak_$loop $driven drive_$loop {break_$loop ? 1 : 1e-18}"
    lappend breaks "vdrive_$loop drive_$loop 0 dc 0 ac {inject_$loop}"
}
set has_bias [expr {$bias_line in $nets}]
if {$has_bias} {
    lappend breaks "ibias_line 0 $bias_line dc 0 ac {inject_bias}"
}
set lines [linsert $lines end-1 {*}$breaks]
set channel [open [file join $directory bgr_loop.spice] w]
puts $channel [join $lines \n]
close $channel

# Ports of the copy
set ports {}
foreach token [lrange [tokens $lines [lindex [statements $lines] 0]] 2 end] {
    lappend ports [lindex $token 3]
}
set connections {}
foreach port $ports {
    set port [string tolower $port]
    if {[string first = $port] >= 0} {
        break
    }
    if {$port eq "vss" || $port in $held_low} {
        lappend connections 0
    } elseif {$port in $own_nets} {
        lappend connections $port
    } else {
        fail "$source_path: bgr has a port $port that the bench does not know"
    }
}

# Deck
set parameters {}
foreach {loop entry} $loops {
    lappend parameters break_$loop=0 inject_$loop=0
}
lappend parameters inject_bias=0

set control {}
lappend control "set num_threads=1" "op" "let vref_op = v(vref)" {echo "operating point: vref $&vref_op"}
foreach {loop entry} $loops {
    lassign $entry gate driven line
    lappend control "" "alterparam break_$loop=1" "alterparam inject_$loop=1" "reset" "ac $sweep"
    lappend control "let gain = -v(xdut.$gate)/v(xdut.$driven)" \
        "let gain_db = db(gain)" "let phase_deg = 180/pi*cph(gain)" \
        "let line_db = db(v(xdut.$line)/v(xdut.$driven))"
    lappend control "wrdata loop_$loop.dat gain_db phase_deg line_db" "alterparam break_$loop=0" "alterparam inject_$loop=0"
}

# The bias line's gain to every amplifier output is taken with all three loops open, so
# that no loop hides an amplifier's imbalance of tail and load.
set bias_outputs {}
if {$has_bias} {
    lappend control ""
    foreach {loop entry} $loops {
        lappend control "alterparam break_$loop=1"
    }
    lappend control "alterparam inject_bias=1" "reset" "ac $sweep"
    set vectors {}
    foreach {loop entry} $loops {
        set gate [lindex $entry 0]
        if {$gate in $nets} {
            lappend control "let bias_$gate = db(v(xdut.$gate)/v(xdut.$bias_line))"
            lappend vectors bias_$gate
            lappend bias_outputs $gate
        }
    }
    if {[llength $vectors]} {
        lappend control "wrdata loop_bias.dat $vectors"
    }
}

set deck [open [file join $directory loop.sp] w]
puts $deck "* loop: open-loop gain of each loop of bgr, the other two closed"
puts $deck ".include $header"
puts $deck ".include $netlist"
puts $deck ".include bgr_loop.spice"
puts $deck ".param [join $parameters]"
puts $deck ""
puts $deck "vsup vdd 0 {vdd}"
puts $deck "xdut [join $connections] bgr_loop"
puts $deck "cvref vref 0 2p"

# Starting point near the operating point: without it the solver can settle at 85 C in a
# state where every line is starved and VREF sits near 0.5 V.
set vbe [expr {0.645 - 0.00155 * ($temperature - 25)}]
set tlnt_gate [expr {$temperature > 30 ? 0.5 : 0.06}]
puts $deck ".param set_vsg=\{vdd < 3.15 ? 1.29 : 1.25\}"
puts $deck [format ".nodeset v(xdut.vgp)={vdd-set_vsg} v(xdut.vba)={vdd-set_vsg} v(xdut.vgc)={vdd-set_vsg-0.03}"]
puts $deck [format "+ v(xdut.vcp)={vdd-1.8} v(xdut.gp)=1.55 v(xdut.gc)=1.52 v(xdut.gt)=%.3f" $tlnt_gate]
puts $deck [format "+ v(xdut.gp_drive)=1.55 v(xdut.gc_drive)=1.52 v(xdut.gt_drive)=%.3f" $tlnt_gate]
puts $deck [format "+ v(xdut.a)=%.3f v(xdut.b)=%.3f v(xdut.d)=%.3f v(vref)=1.0" $vbe $vbe $vbe]

# The kick off: without it the solver found no operating point at typical and 85 C
puts $deck ".nodeset v(xdut.xstart.kick)=0.05 v(xdut.xstart.kickb)=\{vdd\} v(xdut.xstart.sense)=0.85"
foreach index {0 1 2 3} {
    puts $deck "xln$index ibn$index ibn$index vdd vdd sg13_hv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u"
}
foreach index {0 1} {
    puts $deck "xlp$index ibp$index ibp$index 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
}
puts $deck ""
puts $deck ".control"
puts $deck [join $control \n]
puts $deck ".endc"
puts $deck ".end"
close $deck

# Simulation
foreach path [glob -nocomplain -directory $directory loop_*.dat] {
    file delete $path
}
cd $directory
set status [catch {exec timeout $ngspice_seconds ngspice -b loop.sp >& loop.log} message]
set log [read_text loop.log]
if {$status} {
    fail "ngspice failed ($message); see [file join $directory loop.log]"
}
foreach pattern {{(?i)^error} {(?i)singular matrix} {(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)no such vector} {(?i)doanalyses}} {
    if {[regexp -line -- $pattern $log match]} {
        fail "ngspice: '[string trim $match]'; see [file join $directory loop.log]"
    }
}
if {![regexp {operating point: vref (\S+)} $log -> vref] || ![string is double -strict $vref]} {
    fail "no operating point in [file join $directory loop.log]"
}
figure vref_op_v $vref

# Figures
foreach {loop entry} $loops {
    lassign $entry gate driven line
    lassign [read_columns loop_$loop.dat 3] frequencies gain phase line_gain

    # DC figures are read at the sweep's first point, 10 mHz
    figure gain_${loop}_dc_db [lindex $gain 0]
    figure gain_${loop}_1k_db [at_frequency $frequencies $gain 1e3]

    # Phase margin at the last fall through 0 dB, folded into -180 to 180. A loop whose
    # feedback is positive at low frequency gets no margin.
    set crossover [falls_through $frequencies $gain 0 last]
    set low_phase [lindex $phase 0]
    if {$crossover eq ""} {
        puts "note: the $loop loop's gain does not fall through 0 dB between [lindex $frequencies 0] and [lindex $frequencies end] Hz, so it has no phase margin"
    } elseif {[lindex $gain 0] > 0 && cos($low_phase * acos(-1) / 180) < 0} {
        puts [format "note: the %s loop's gain at %g Hz is %.1f dB at %.1f deg, so its feedback there is positive and it has no phase margin" \
            $loop [lindex $frequencies 0] [lindex $gain 0] $low_phase]
        figure fu_${loop}_hz $crossover
    } else {
        set margin [expr {180 + [at_frequency $frequencies $phase $crossover]}]
        set margin [expr {fmod(fmod($margin + 180, 360) + 360, 360) - 180}]
        figure fu_${loop}_hz $crossover
        figure pm_${loop}_deg $margin
    }

    set pole [falls_through $frequencies $line_gain [expr {[lindex $line_gain 0] - 3}] first]
    if {$pole eq ""} {
        puts "note: $gate to $line stays within 3 dB up to [lindex $frequencies end] Hz"
    } else {
        figure pole_${loop}_hz $pole
    }
}

if {!$has_bias} {
    puts "note: bgr has no $bias_line, so the bias line's gain is not measured"
} elseif {[llength $bias_outputs]} {
    set columns [read_columns loop_bias.dat [llength $bias_outputs]]
    foreach gate $bias_outputs values [lrange $columns 1 end] {
        figure bias_to_${gate}_db [lindex $values 0]
    }
}
