#!/usr/bin/env tclsh
# make mc: the spread by device group, and the box TC of a few mismatch samples

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools figures.tcl]

set seed [expr {$argc > 0 ? [lindex $argv 0] : 7}]
set samples [expr {$argc > 1 ? [lindex $argv 1] : 12}]
set tc_samples [expr {$argc > 2 ? [lindex $argv 2] : 5}]
foreach value [list $seed $samples $tc_samples] {
    if {![string is integer -strict $value] || $value < 1} {
        puts stderr "mc: '$value' is not a positive count"
        exit 1
    }
}

# Groups whose mismatch stays on, by cell; every other cell gets mm_ok=0 on each device.
# The plan's budget of VREF sigma after calibration sits beside each group (mV).
set groups {
    npn {npn_array} 1.2
    ota_trim {ota_trim} 1.15
    amplifiers {ota} 0.64
    mirror {mirror} 1.0
    resistors {res_array} 0.4
    all {npn_array res_array ota_trim ota mirror startup bias latch level_up level_down} 2.1
}
set cells {npn_array res_array ota_trim ota mirror startup bias latch level_up level_down}
set device_models {sg13_hv_nmos sg13_hv_pmos npn13G2 rppd}

set build [file join $root build mc]
file delete -force $build
file mkdir $build

proc fail {message} {
    puts stderr "mc: $message"
    exit 1
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A device line of a netlist, with its continuation lines, gets mm_ok=0 at its end
proc without_mismatch {text} {
    global device_models
    set lines [split $text \n]
    set out {}
    set pending ""
    foreach line $lines {
        if {[string match +* $line]} {
            lappend out $line
            continue
        }
        if {$pending ne ""} {
            lset out end "[lindex $out end] mm_ok=0"
            set pending ""
        }
        lappend out $line
        set tokens [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $tokens 0]]} {
            foreach token $tokens {
                if {[lsearch -exact -nocase $device_models $token] >= 0} {
                    set pending yes
                    break
                }
            }
        }
    }
    if {$pending ne ""} {
        lset out end "[lindex $out end] mm_ok=0"
    }
    return [join $out \n]
}

# Netlists for each group
foreach {group kept budget} $groups {
    set folder [file join $build $group cells]
    file mkdir $folder
    foreach cell $cells {
        set source [file join $root build cells $cell.spice]
        if {![file isfile $source]} {
            fail "$source is missing; run make build"
        }
        set text [read_file $source]
        if {$cell ni $kept} {
            set text [without_mismatch $text]
        }
        write_file [file join $folder $cell.spice] $text
    }
}

# Spread of each group through signoff, two groups at a time on four cores each
proc sample_figures {folder} {
    set values {}
    foreach log [lsort -dictionary [glob -nocomplain [file join $folder spec spread * run.log]]] {
        set figures [dict create]
        foreach line [split [read_file $log] \n] {
            if {[regexp {^\s*(raw_mv|vref_mv|trim_code)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
                dict set figures $key $value
            }
        }
        if {[llength [missing_figures $figures {raw_mv vref_mv trim_code}]] == 0} {
            lappend values $figures
        }
    }
    return $values
}

proc sigma {values} {
    set count [llength $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

set order {}
foreach {group kept budget} $groups {
    lappend order $group
}
set results {}
while {[llength $order]} {
    set running {}
    foreach group [lrange $order 0 1] {
        set command [list signoff sim signoff/hanvex.toml spread -D cells=build/mc/$group/cells \
            --schematic --corner typical --samples $samples --seed $seed -j 4 --out build/mc/$group/run]
        dict set running $group [open "|$command 2>@1" r]
    }
    set order [lrange $order 2 end]
    dict for {group channel} $running {
        set output [read $channel]
        catch {close $channel}
        write_file [file join $build $group sim.log] $output
        set values [sample_figures [file join $build $group run]]
        if {[llength $values] < 3} {
            fail "group $group gave [llength $values] usable samples of $samples; see build/mc/$group/sim.log"
        }
        set raw {}
        set calibrated {}
        foreach figures $values {
            lappend raw [dict get $figures raw_mv]
            lappend calibrated [dict get $figures vref_mv]
        }
        dict set results $group [list [llength $values] [sigma $raw] [sigma $calibrated]]
    }
}

# Box TC of mismatch samples, each with its own search, from decks written here with the
# kit's mismatch libraries: signoff draws mismatch only for rows that have samples.
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set kit_init [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
set deck_body [split [read_file [file join $root benches tc.sp]] \n]
set tc_rows {}
set jobs {}
for {set sample 1} {$sample <= $tc_samples} {incr sample} {
    set folder [file join $build tc_$sample]
    file mkdir $folder
    set lines [list "* tc of mismatch sample $sample, seed [expr {$seed * 1000 + $sample}]"]
    foreach {library section} {cornerMOSlv.lib mos_tt_mismatch cornerMOShv.lib mos_tt_mismatch
                               cornerRES.lib res_typ_mismatch cornerCAP.lib cap_typ_mismatch
                               cornerHBT.lib hbt_typ_mismatch cornerDIO.lib dio_tt} {
        lappend lines ".lib [file join $models $library] $section"
    }
    lappend lines ".option seed=[expr {$seed * 1000 + $sample}] method=gear reltol=1e-4 rshunt=1e12"
    lappend lines ".temp 27" ".param vdd=3.3" ".param vddd=1.2"
    foreach cell $cells {
        lappend lines ".include [file join $root build cells $cell.spice]"
    }
    lappend lines {*}[lrange $deck_body 1 end]
    write_file [file join $folder run.sp] [join $lines \n]
    write_file [file join $folder .spiceinit] "[read_file $kit_init]\nset num_threads=1\nsetcs sourcepath = ( \$sourcepath '$root' )\n"
    lappend jobs $folder
}
set env(PDK) ihp-sg13g2
while {[llength $jobs]} {
    set batch [lrange $jobs 0 3]
    set jobs [lrange $jobs 4 end]
    set pids {}
    foreach folder $batch {
        lappend pids [exec sh -c "cd '$folder' && timeout 1800 ngspice -b run.sp >run.log 2>&1; echo \$? >rc" &]
    }
    foreach folder $batch {
        while {![file exists [file join $folder rc]]} {
            after 2000
        }
    }
}
for {set sample 1} {$sample <= $tc_samples} {incr sample} {
    set folder [file join $build tc_$sample]
    set log [read_file [file join $folder run.log]]
    set code [string trim [read_file [file join $folder rc]]]
    if {$code != 0 || ![regexp -line {^trim_code\s*=\s*(\S+)} $log -> trim]} {
        lappend tc_rows [list $sample - - "run failed (exit $code); see build/mc/tc_$sample/run.log"]
        continue
    }
    if {[catch {exec tclsh [file join $root tools boxtc.tcl] {*}[glob [file join $folder tc_*.dat]]} box]} {
        lappend tc_rows [list $sample $trim - "boxtc: [lindex [split $box \n] 0]"]
        continue
    }
    set figures [sim_figures [string map {" = " =} $box]]
    lappend tc_rows [list $sample $trim [dict get $figures tc_ppm] ""]
}

puts "Spread at typical, 27 C, seed $seed, $samples samples a group, mismatch on in that group alone"
puts ""
puts "| group      | samples | sigma before | sigma after | budget after |"
puts "|            |         | mV           | mV          | mV           |"
puts "|------------|---------|--------------|-------------|--------------|"
foreach {group kept budget} $groups {
    lassign [dict get $results $group] count before after
    puts [format "| %-10s | %7d | %12.2f | %11.2f | %12.2f |" $group $count $before $after $budget]
}
puts ""
puts "Box TC of $tc_samples mismatch samples at typical, each with its own code"
puts ""
puts "| sample | code | box TC ppm/C | note |"
puts "|--------|------|--------------|------|"
set failed 0
foreach row $tc_rows {
    lassign $row sample trim tc note
    if {$tc eq "-"} {
        set failed 1
        puts [format "| %6d | %4s | %12s | %s |" $sample $trim - $note]
    } else {
        puts [format "| %6d | %4d | %12.2f | %s |" $sample [expr {round($trim)}] $tc $note]
    }
}
exit $failed
