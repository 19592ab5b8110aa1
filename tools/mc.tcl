#!/usr/bin/env tclsh
# make mc: the spread by device group, and the box TC of a few mismatch samples

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tools figures.tcl]

set seed [expr {$argc > 0 ? [lindex $argv 0] : 7}]
set samples [expr {$argc > 1 ? [lindex $argv 1] : 12}]
set tc_samples [expr {$argc > 2 ? [lindex $argv 2] : 5}]
set chosen [lrange $argv 3 end]
foreach value [list $seed $samples $tc_samples] {
    if {![string is integer -strict $value] || $value < 0} {
        puts stderr "mc: '$value' is not a count"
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
set device_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos npn13G2 rppd cap_cmim}
set spread_limit 3.3333

# Three ngspice runs of ours at most, because the machine is shared
set jobs 3

set known {}
foreach {group kept budget} $groups {
    lappend known $group
}
foreach group $chosen {
    if {$group ni $known} {
        puts stderr "mc: no group '$group'; the groups are [join $known {, }]"
        exit 1
    }
}
if {[llength $chosen] == 0} {
    set chosen $known
}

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
    if {$group ni $chosen} {
        continue
    }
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

# Figures of each sample run, and the runs that gave none
proc sample_figures {folder} {
    set values {}
    set failed {}
    foreach log [lsort -dictionary [glob -nocomplain [file join $folder spec spread * run.log]]] {
        set figures [dict create]
        foreach line [split [read_file $log] \n] {
            if {[regexp {^\s*(raw_mv|vref_mv|trim_code)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]} {
                dict set figures $key $value
            }
        }
        if {[llength [missing_figures $figures {raw_mv vref_mv trim_code}]] == 0} {
            lappend values $figures
        } else {
            lappend failed [file tail [file dirname $log]]
        }
    }
    return [list $values $failed]
}

# name = number lines of a log, meas's padded ones as well
proc log_figures {text} {
    set figures [dict create]
    foreach {match key value} [regexp -all -inline -line {^[ \t]*([a-z0-9_]+)[ \t]*=[ \t]*([-+0-9.eE]+)[ \t]*$} $text] {
        dict set figures $key $value
    }
    return $figures
}

proc sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        return ""
    }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Box TC of mismatch samples, each with its own search, from decks written here with the
# kit's mismatch libraries, because signoff draws mismatch only for rows that have samples.
# Sample 0 is the same deck on the nominal libraries, to compare against.
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set deck_body [split [read_file [file join $root benches tc.sp]] \n]
set tc_folders {}
for {set sample [expr {$tc_samples > 0 ? 0 : 1}]} {$sample <= $tc_samples} {incr sample} {
    set folder [file join $build tc_$sample]
    file mkdir $folder
    if {$sample == 0} {
        set suffix ""
        set lines [list "* tc on the nominal models"]
    } else {
        set suffix _mismatch
        set sample_seed [expr {$seed * 1000 + $sample}]
        set lines [list "* tc of mismatch sample $sample, seed $sample_seed"]
    }
    foreach {library section} {cornerMOSlv.lib mos_tt cornerMOShv.lib mos_tt cornerRES.lib res_typ
                               cornerCAP.lib cap_typ cornerHBT.lib hbt_typ} {
        lappend lines ".lib [file join $models $library] $section$suffix"
    }
    lappend lines ".lib [file join $models cornerDIO.lib] dio_tt"
    if {$sample == 0} {
        lappend lines ".option method=gear reltol=1e-4 rshunt=1e12"
    } else {
        lappend lines ".option seed=$sample_seed method=gear reltol=1e-4 rshunt=1e12"
    }
    lappend lines ".temp 27" ".param vdd=3.3" ".param vddd=1.2"
    foreach cell $cells {
        lappend lines ".include [file join $root build cells $cell.spice]"
    }
    # the calibration drive goes in inline, with the path of the logic's image filled in, as
    # signoff does for its own runs
    foreach line [lrange $deck_body 1 end] {
        if {[regexp {^\.include\s+benches/calibrate\.spice\s*$} $line]} {
            set drive [read_file [file join $root benches calibrate.spice]]
            lappend lines {*}[split [string map [list {$ROOT} $root] $drive] \n]
        } else {
            lappend lines $line
        }
    }
    write_file [file join $folder run.sp] [join $lines \n]

    # same ngspice settings as signoff's runs, with one thread
    set init [list "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"]
    foreach module {mosvar psp103 psp103_nqs r3_cmc} {
        lappend init "osdi [file join $osdi $module.osdi]"
    }
    lappend init "setcs sourcepath = ( \$sourcepath '$root' )"
    write_file [file join $folder .spiceinit] "[join $init \n]\n"
    lappend tc_folders $folder
}

set failed 0
set queue $tc_folders
while {[llength $queue]} {
    set batch [lrange $queue 0 [expr {$jobs - 1}]]
    set queue [lrange $queue $jobs end]
    foreach folder $batch {
        puts "mc: tc run [file tail $folder]"
        exec sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1; echo \$? >rc" &
    }
    foreach folder $batch {
        while {![file exists [file join $folder rc]]} {
            after 2000
        }
    }
}

set tc_rows {}
foreach folder $tc_folders {
    set sample [string range [file tail $folder] 3 end]
    set log [read_file [file join $folder run.log]]
    set code [string trim [read_file [file join $folder rc]]]
    set figures [log_figures $log]
    if {[llength [missing_figures $figures {trim_code vref_cal_v}]]} {
        lappend tc_rows [list $sample - - - - "no trim code or VREF (exit $code); see build/mc/tc_$sample/run.log"]
        set failed 1
        continue
    }
    set trim [expr {round([dict get $figures trim_code])}]
    set vref [expr {1000.0 * [dict get $figures vref_cal_v]}]
    if {[catch {exec tclsh [file join $root tools boxtc.tcl] {*}[glob -nocomplain [file join $folder tc_*.dat]]} box]} {
        lappend tc_rows [list $sample $trim $vref - - "boxtc: [lindex [split $box \n] 0]"]
        set failed 1
        continue
    }
    set tc [dict get [log_figures $box] tc_ppm]
    set crossover -
    if {![catch {exec tclsh [file join $root tools crossover.tcl] {*}[glob -nocomplain [file join $folder tlnt_*.dat]]} text]} {
        set found [log_figures $text]
        if {[dict exists $found crossover_c]} {
            set crossover [format %.0f [dict get $found crossover_c]]
        }
    }
    set note ""
    if {$code != 0} {
        set note "ngspice exit $code"
    }
    lappend tc_rows [list $sample $trim $vref $tc $crossover $note]
}

# Spread of each group through signoff, one group at a time
set results {}
foreach group $chosen {
    if {$samples == 0} {
        break
    }
    set command [list signoff sim signoff/hanvex.toml spread -D cells=build/mc/$group/cells \
        --schematic --corner typical --samples $samples --seed $seed -j $jobs --out build/mc/$group/run]
    puts "mc: spread of group $group, $samples samples"
    # signoff sim exits non-zero when the spread row is missed, which is not a failure here
    catch {exec {*}$command >& [file join $build $group sim.log]}
    lassign [sample_figures [file join $build $group run]] values misses
    set raw {}
    set calibrated {}
    foreach figures $values {
        lappend raw [dict get $figures raw_mv]
        lappend calibrated [dict get $figures vref_mv]
    }
    if {[llength $values] + [llength $misses] != $samples || [llength $values] < 2} {
        set failed 1
    }
    dict set results $group [list [llength $values] $misses [sigma $raw] [sigma $calibrated]]
    puts "mc: group $group: [llength $values] runs with figures, [llength $misses] without,\
        sigma before [sigma $raw] mV, after [sigma $calibrated] mV"
}

# Tables
if {[dict size $results]} {
    puts ""
    puts "Spread at typical, 27 C, seed $seed, $samples samples a group, mismatch on in that group alone"
    puts ""
    puts "| group      | samples | failed | sigma before | sigma after | budget after | over budget |"
    puts "|            |         |        | mV           | mV          | mV           | mV          |"
    puts "|------------|---------|--------|--------------|-------------|--------------|-------------|"
    foreach {group kept budget} $groups {
        if {![dict exists $results $group]} {
            continue
        }
        lassign [dict get $results $group] count misses before after
        if {$after eq ""} {
            puts [format "| %-10s | %7d | %6d | %12s | %11s | %12.2f | %11s |" $group $count [llength $misses] - - $budget -]
            continue
        }
        set over [expr {$after > $budget ? [format %.2f [expr {$after - $budget}]] : "-"}]
        puts [format "| %-10s | %7d | %6d | %12.2f | %11.2f | %12.2f | %11s |" \
            $group $count [llength $misses] $before $after $budget $over]
    }
    puts ""
    puts "Specification: at most $spread_limit mV sigma after calibration"
    dict for {group result} $results {
        set misses [lindex $result 1]
        if {[llength $misses]} {
            puts "failed runs of $group: [join $misses {, }] (build/mc/$group/run/spec/spread)"
        }
    }
}
if {$tc_samples > 0} {
    puts ""
    puts "Box TC of $tc_samples mismatch samples at typical, -40 to 85 C, each with its own code"
    puts ""
    puts "| sample  | seed  | code | VREF cal | box TC | TlnT on | note |"
    puts "|         |       |      | mV       | ppm/C  | C       |      |"
    puts "|---------|-------|------|----------|--------|---------|------|"
    foreach row $tc_rows {
        lassign $row sample trim vref tc crossover note
        set sample_seed [expr {$sample == 0 ? "-" : $seed * 1000 + $sample}]
        if {$sample == 0} {
            set sample nominal
        }
        if {$tc eq "-"} {
            set vref_text [expr {$vref eq "-" ? "-" : [format %.2f $vref]}]
            puts [format "| %7s | %5s | %4s | %8s | %6s | %7s | %s |" $sample $sample_seed $trim $vref_text - - $note]
        } else {
            puts [format "| %7s | %5s | %4d | %8.2f | %6.2f | %7s | %s |" $sample $sample_seed $trim $vref $tc $crossover $note]
        }
    }
}
exit $failed
