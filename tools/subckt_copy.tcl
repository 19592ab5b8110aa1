#!/usr/bin/env tclsh
# Copy one subckt of a SPICE file under a new name, with nets renamed on single instance lines

# Statements of a subckt, as lists of physical line numbers. A line starting with + joins
# the statement above it, across comment and blank lines as in ngspice, which are skipped.
proc statements {lines} {
    set result {}
    set current {}
    set number 0
    foreach line $lines {
        set text [string trim $line]
        if {[string index $text 0] eq "+"} {
            if {[llength $current] == 0} {
                error "line [expr {$number + 1}]: continuation with nothing to continue"
            }
            lappend current $number
        } elseif {$text ne "" && [string index $text 0] ne "*"} {
            if {[llength $current]} {
                lappend result $current
            }
            set current [list $number]
        }
        incr number
    }
    if {[llength $current]} {
        lappend result $current
    }
    return $result
}

# Tokens of one statement as {line first last text}, without the + marks and inline comments
proc tokens {lines statement} {
    set result {}
    foreach number $statement {
        set line [lindex $lines $number]
        foreach range [regexp -all -indices -inline {\S+} $line] {
            lassign $range first last
            set text [string range $line $first $last]
            if {[string index $text 0] in {; $}} {
                break
            }
            if {[string index $text 0] eq "+" && [string trim [string range $line 0 [expr {$first - 1}]]] eq ""} {
                if {$text eq "+"} {
                    continue
                }
                incr first
                set text [string range $text 1 end]
            }
            lappend result [list $number $first $last $text]
        }
    }
    return $result
}

# Positions of the node tokens in a statement's token texts
proc node_positions {texts} {
    set name [string tolower [lindex $texts 0]]
    set end [llength $texts]
    for {set index 1} {$index < [llength $texts]} {incr index} {
        set text [string tolower [lindex $texts $index]]
        if {[string first = $text] >= 0 || $text eq "params:"} {
            set end $index
            break
        }
    }
    if {$name eq ".subckt"} {
        set last [expr {$end - 1}]
    } else {
        switch -- [string index $name 0] {
            . - * { return {} }
            x { set last [expr {$end - 2}] }
            m - e - g - t { set last 4 }
            q - j { set last 3 }
            k { return {} }
            default { set last 2 }
        }
    }
    set last [expr {min($last, $end - 1)}]
    set positions {}
    for {set index 1} {$index <= $last} {incr index} {
        lappend positions $index
    }
    return $positions
}

# The lines from .subckt NAME to its .ends
proc subckt_lines {text name} {
    set lines [split $text \n]
    set first -1
    set number 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$first < 0} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $fields 1] $name]} {
                set first $number
            }
        } elseif {$keyword eq ".subckt"} {
            error "subckt $name contains another .subckt, which is not supported"
        } elseif {$keyword eq ".ends"} {
            return [lrange $lines $first $number]
        }
        incr number
    }
    if {$first < 0} {
        error "no subckt $name"
    }
    error "subckt $name has no .ends"
}

# Every net of a subckt, its ports included, in lower case
proc subckt_nets {text name} {
    set lines [subckt_lines $text $name]
    set nets {}
    foreach statement [statements $lines] {
        set texts {}
        foreach token [tokens $lines $statement] {
            lappend texts [lindex $token 3]
        }
        if {[llength $texts] == 0} {
            continue
        }
        set first [string tolower [lindex $texts 0]]
        if {[string index $first 0] eq "." && $first ne ".subckt"} {
            continue
        }
        if {$first eq ".subckt"} {
            set texts [lreplace $texts 1 1]
        }
        foreach position [node_positions $texts] {
            dict set nets [string tolower [lindex $texts $position]] 1
        }
    }
    return [dict keys $nets]
}

# The subckt under its new name, as a list of lines. Each rename is {instance net new_net}.
proc copy_subckt {text name new_name renames} {
    set lines [subckt_lines $text $name]
    set nets [subckt_nets $text $name]

    # instance statements by lower-case name
    set instances {}
    foreach statement [statements $lines] {
        set found [tokens $lines $statement]
        if {[llength $found] == 0} {
            continue
        }
        set instance [string tolower [lindex $found 0 3]]
        if {[string index $instance 0] eq "."} {
            continue
        }
        if {[dict exists $instances $instance]} {
            error "instance $instance appears twice in subckt $name"
        }
        dict set instances $instance $statement
    }

    foreach rename $renames {
        lassign $rename instance net new_net
        set instance [string tolower $instance]
        if {![dict exists $instances $instance]} {
            error "no instance $instance in subckt $name"
        }
        if {[string tolower $new_net] in $nets} {
            error "net $new_net already exists in subckt $name"
        }
        set found [tokens $lines [dict get $instances $instance]]
        set texts {}
        foreach token $found {
            lappend texts [lindex $token 3]
        }

        # rename from the end of each line, so that earlier columns stay valid
        set hits {}
        foreach position [node_positions $texts] {
            if {[string equal -nocase [lindex $texts $position] $net]} {
                lappend hits [lindex $found $position]
            }
        }
        if {[llength $hits] == 0} {
            error "instance $instance has no net $net"
        }
        foreach hit [lsort -integer -decreasing -index 1 $hits] {
            lassign $hit number first last
            lset lines $number [string replace [lindex $lines $number] $first $last $new_net]
        }
    }

    # new name on the .subckt and .ends lines
    set header [lindex $lines 0]
    regexp -indices {^\s*\S+\s+(\S+)} $header -> range
    lset lines 0 [string replace $header {*}$range $new_name]
    set footer [lindex $lines end]
    if {[regexp -indices {^\s*\S+\s+(\S+)} $footer -> range]} {
        lset lines end [string replace $footer {*}$range $new_name]
    }
    return $lines
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Command line: FILE SUBCKT NEW_NAME followed by INSTANCE NET NEW_NET triples
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 6 || ([llength $argv] - 3) % 3 != 0} {
        puts stderr "subckt_copy: usage: FILE SUBCKT NEW_NAME INSTANCE NET NEW_NET ..."
        exit 1
    }
    lassign $argv path name new_name
    set renames {}
    foreach {instance net new_net} [lrange $argv 3 end] {
        lappend renames [list $instance $net $new_net]
    }
    if {![file isfile $path]} {
        puts stderr "subckt_copy: $path: no such file"
        exit 1
    }
    if {[catch {copy_subckt [read_text $path] $name $new_name $renames} lines]} {
        puts stderr "subckt_copy: $path: $lines"
        exit 1
    }
    puts [join $lines \n]
}
