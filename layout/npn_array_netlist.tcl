#!/usr/bin/env tclsh
# Flat netlist of npn_array from Magic's hierarchical extraction

# Magic leaves each npn13G2 unit's emitter on an inner node with no wire and writes its le and
# we exchanged, so the emitter is put back on the cell's emitter metal and Nx is taken from the
# emitter length. Every unit gets selft=0 as in the schematic, because Magic drops it and the
# kit's self-heating stalls at zero current and in the cold (doc/notes/selfheating-stall.rst).

if {$argc != 3} {
    puts stderr "usage: tclsh layout/npn_array_netlist.tcl EXTRACTED SCHEMATIC OUTPUT"
    exit 1
}
lassign $argv extracted_path schematic_path output_path

set cell npn_array
set model npn13G2
set unit_length 0.9e-6
set unit_width 0.07e-6

proc fail {message} {
    puts stderr "npn_array_netlist: $message"
    exit 1
}

# Lines with continuations joined, comments and blank lines dropped
proc spice_lines {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "$path is missing or empty"
    }
    set channel [open $path]
    set lines {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path begins with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    close $channel
    return $lines
}

proc number {text} {
    array set scale {f 1e-15 p 1e-12 a 1e-18 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set suffix ""
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]
            || ![info exists scale([string tolower $suffix])]} {
        fail "cannot read the value '$text'"
    }
    expr {$mantissa * $scale([string tolower $suffix])}
}

# Subcircuits of a netlist: name -> {ports lines}
proc subcircuits {path} {
    set found {}
    set name ""
    foreach line [spice_lines $path] {
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]
        if {$keyword eq ".subckt"} {
            set name [lindex $tokens 1]
            set ports [lsearch -all -inline -not [lrange $tokens 2 end] *=*]
            set body {}
        } elseif {$keyword eq ".ends"} {
            dict set found $name [list $ports $body]
            set name ""
        } elseif {$name ne ""} {
            lappend body $tokens
        }
    }
    return $found
}

proc node_name {instance node} {
    return "${instance}_[string map {# {} / _} $node]"
}

# Port order of the schematic
set schematic [subcircuits $schematic_path]
if {![dict exists $schematic $cell]} {
    fail "$schematic_path has no subcircuit $cell"
}
set ports [lindex [dict get $schematic $cell] 0]

set extracted [subcircuits $extracted_path]
foreach name [list $cell $model] {
    if {![dict exists $extracted $name]} {
        fail "$extracted_path has no subcircuit $name"
    }
}
lassign [dict get $extracted $cell] top_ports top_lines
if {[lsort $top_ports] ne [lsort $ports]} {
    fail "extracted ports '$top_ports' differ from the schematic's '$ports'"
}

# The kit's cell, one device and its capacitors
lassign [dict get $extracted $model] unit_ports unit_lines
set unit_device {}
set unit_caps {}
foreach tokens $unit_lines {
    switch -glob -- [string tolower [lindex $tokens 0]] {
        x* {
            if {[llength $unit_device] > 0} {
                fail "the $model cell holds more than one device"
            }
            set unit_device $tokens
        }
        c* {
            lappend unit_caps [lrange $tokens 1 3]
        }
        default {
            fail "unexpected line in the $model cell: $tokens"
        }
    }
}
if {[llength $unit_device] == 0 || ![string equal -nocase [lindex $unit_device 5] $model]} {
    fail "the $model cell holds no four-terminal $model device"
}
set terminals [lrange $unit_device 1 4]

# Emitter onto the port that reaches no device terminal
set emitter [lindex $terminals 2]
if {$emitter ni $unit_ports} {
    set free {}
    foreach port $unit_ports {
        if {$port ni $terminals} {
            lappend free $port
        }
    }
    if {[llength $free] != 1} {
        fail "the $model cell's emitter has no single port to go to (free ports: $free)"
    }
    lset terminals 2 [lindex $free 0]
}

# Size from the longer emitter side
foreach parameter [lrange $unit_device 6 end] {
    if {[regexp {^(\w+)=(.+)$} $parameter -> key value]} {
        set size([string tolower $key]) [number $value]
    }
}
if {![info exists size(le)] || ![info exists size(we)]} {
    fail "the $model device has no le and we"
}
set length [expr {max($size(le), $size(we))}]
set width [expr {min($size(le), $size(we))}]
set nx [expr {round($length / $unit_length)}]
if {abs($width / $unit_width - 1) > 0.01 || $nx < 1 || abs($length / ($nx * $unit_length) - 1) > 0.01} {
    fail "emitter of [format %.3g $width] by [format %.3g $length] m is no row of $model units"
}

# Flatten
set devices {}
array set capacitance {}
proc add_cap {a b farads} {
    global capacitance
    if {$a eq $b} {
        return
    }
    set key [lsort [list $a $b]]
    if {![info exists capacitance($key)]} {
        set capacitance($key) 0
    }
    set capacitance($key) [expr {$capacitance($key) + $farads}]
}

foreach tokens $top_lines {
    set name [lindex $tokens 0]
    switch -glob -- [string tolower $name] {
        x* {
            if {![string equal -nocase [lindex $tokens end] $model]} {
                fail "unexpected instance in $cell: $tokens"
            }
            set nets [lrange $tokens 1 end-1]
            if {[llength $nets] != [llength $unit_ports]} {
                fail "$name has [llength $nets] nets for [llength $unit_ports] ports"
            }
            set instance [string range $name 1 end]
            set map {}
            foreach port $unit_ports net $nets {
                dict set map $port $net
            }
            foreach node [concat $terminals [lmap cap $unit_caps {lrange $cap 0 1}]] {
                if {![dict exists $map $node]} {
                    dict set map $node [node_name $instance $node]
                }
            }
            lappend devices [list $instance [lmap node $terminals {dict get $map $node}]]
            foreach cap $unit_caps {
                lassign $cap a b value
                add_cap [dict get $map $a] [dict get $map $b] [number $value]
            }
        }
        c* {
            lassign [lrange $tokens 1 3] a b value
            add_cap $a $b [number $value]
        }
        default {
            fail "unexpected line in $cell: $tokens"
        }
    }
}
if {[llength $devices] == 0 || [array size capacitance] == 0} {
    fail "$extracted_path gave no devices or no capacitors"
}

# Write
set total 0
set text "* $cell, extracted by Magic, emitters and sizes mended by layout/npn_array_netlist.tcl\n"
append text ".subckt $cell $ports\n"
foreach device [lsort -dictionary -index 0 $devices] {
    lassign $device instance nets
    append text "X$instance $nets $model Nx=$nx selft=0\n"
}
set index 0
foreach key [lsort [array names capacitance]] {
    set femtofarads [expr {$capacitance($key) * 1e15}]
    set total [expr {$total + $femtofarads}]
    append text "C$index $key [format %.5g $femtofarads]f\n"
    incr index
}
append text ".ends $cell\n"

set channel [open $output_path.new w]
puts -nonewline $channel $text
close $channel
file rename -force $output_path.new $output_path
puts "$cell: [llength $devices] units, $index capacitors, [format %.1f $total] fF"
