#!/usr/bin/env tclsh
# make datasheet: doc/datasheet.md and its plots from a signoff report of signoff/hanvex.toml

package require json
package require csv
package require sha256

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gds_box.tcl]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc usage {} {
    fail "usage: datasheet.tcl ?-python PYTHON? ?-out FILE? REPORT"
}

proc slurp {path {what file}} {
    if {![file isfile $path]} {
        fail "$path: no such $what"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc number {value} {
    if {[regexp -nocase {^[-+]?(inf|nan)$} $value]} {
        return [string tolower $value]
    }
    if {![string is double -strict $value]} {
        fail "'$value' is not a number"
    }
    if {$value == 0} {
        return 0
    }
    format %.5g $value
}

set python python3
set out [file join $root doc datasheet.md]
set report {}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set word [lindex $argv $index]
    switch -- $word {
        -python - -out {
            if {$index + 1 >= [llength $argv]} {
                usage
            }
            set [string range $word 1 end] [lindex $argv [incr index]]
        }
        default {
            if {$report ne "" || [string match -* $word]} {
                usage
            }
            set report $word
        }
    }
}
if {$report eq ""} {
    usage
}
set report [file normalize $report]
set out [file normalize $out]

# Plots go beside the datasheet, which links them as plots/NAME.png
set plots [file join [file dirname $out] plots]

# Report
if {![file isdirectory $report]} {
    fail "$report: no such report folder (run signoff run signoff/hanvex.toml, or give REPORT=dir)"
}
set report_json [file join $report report.json]
if {[catch {::json::json2dict [slurp $report_json]} summary]} {
    fail "$report_json: not a signoff report ([lindex [split $summary \n] 0])"
}
foreach key {name verdict checks inputs} {
    if {![dict exists $summary $key]} {
        fail "$report_json: no $key"
    }
}
if {[dict get $summary name] ne "hanvex"} {
    fail "$report_json: a report of [dict get $summary name], not of hanvex"
}
if {![dict exists $summary checks spec items]} {
    fail "$report_json: no spec check"
}
set verdict [dict get $summary verdict]

# Figures by row and corner
set values_csv [file join $report spec values.csv]
set lines [split [string trim [slurp $values_csv]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    fail "$values_csv: not a signoff values table"
}
set figures [dict create]
foreach line [lrange $lines 1 end] {
    set fields [::csv::split $line]
    if {[llength $fields] != 5} {
        fail "$values_csv: '$line' has [llength $fields] fields"
    }
    lassign $fields row where value
    if {![string is double -strict $value] && ![regexp -nocase {^[-+]?(inf|nan)$} $value]} {
        fail "$values_csv: '$line' has no number"
    }
    set where [string trim $where]
    set corner [lindex [split [string map {, { }} $where]] 0]
    set qualifier [string trim [string range $where [string length $corner] end] ", "]
    dict lappend figures [list $row $corner] [list $qualifier $value]
}

# Status by row, as signoff wrote it
set table_md [file join $report spec table.md]
set status [dict create]
set table_rows {}
foreach line [split [slurp $table_md] \n] {
    if {![string match "| *" $line] || [string match "| Row |*" $line] || [string match "|---*" $line]} {
        continue
    }
    set cells [split [string map {"\\|" "\x01"} [string trim $line "| "]] |]
    if {[llength $cells] != 8} {
        fail "$table_md: '$line' has [llength $cells] columns"
    }
    set about [string map {"\x01" |} [string trim [lindex $cells 0]]]
    dict set status $about [string trim [lindex $cells 7]]
    lappend table_rows [list $about $line]
}
if {[dict size $status] == 0} {
    fail "$table_md: no rows"
}

# Limits and corners of the specification
proc toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"(.*)"$} $text -> inner]} {
        return $inner
    }
    if {$text in {true false} || [string is double -strict $text]} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        return [lmap item [split $inner ,] {toml_value $item $where}]
    }
    if {[regexp {^\{(.*)\}$} $text -> inner]} {
        set table [dict create]
        foreach {match key value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|[^,]+)} $inner] {
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    fail "$where: cannot read '$text'"
}

set limits_path [file join $root signoff hanvex.limits.toml]
set specs {}
set corners {}
set section {}
set line_number 0
foreach line [split [slurp $limits_path] \n] {
    incr line_number
    set line [string trim $line]
    if {$line eq "" || [string match #* $line]} {
        continue
    }
    if {[regexp {^\[\[(\w+)\]\]$} $line -> section]} {
        if {$section eq "spec"} {
            lappend specs [dict create]
        } elseif {$section eq "corner"} {
            lappend corners [dict create]
        }
        continue
    }
    if {[regexp {^\[(\w+)\]$} $line -> section]} {
        continue
    }
    if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
        fail "$limits_path line $line_number: cannot read '$line'"
    }
    set value [toml_value $text "$limits_path line $line_number"]
    if {$section eq "spec"} {
        lset specs end [dict replace [lindex $specs end] $key $value]
    } elseif {$section eq "corner"} {
        lset corners end [dict replace [lindex $corners end] $key $value]
    }
}
if {[llength $specs] == 0 || [llength $corners] == 0} {
    fail "$limits_path: no rows or no corners"
}
set corner_names [lmap corner $corners {dict get $corner name}]

# Cells that a bench simulated from their extraction, read from the netlists of its runs
proc extracted {folders} {
    set cells {}
    foreach folder $folders {
        set path [file join $folder cells.spice]
        if {![file isfile $path]} {
            continue
        }
        set channel [open $path]
        while {[gets $channel line] >= 0} {
            if {[regexp {^\* (\w+), extracted by (?:Magic|the project)$} $line -> cell] && $cell ni $cells} {
                lappend cells $cell
            }
        }
        close $channel
    }
    lsort $cells
}

proc source_of {bench} {
    switch -- $bench {
        logic {
            return "RTL in Icarus"
        }
        flow {
            return "OpenROAD flow of the RTL"
        }
        model {
            return "model"
        }
    }
    set folders [glob -nocomplain -type d -directory [file join $::report spec $bench] *]
    if {[llength $folders] == 0} {
        return "no run"
    }
    set cells [extracted $folders]
    if {[llength $cells] == 0} {
        return "schematic"
    }
    return "extracted [join $cells { and }], other cells schematic"
}

proc limit_text {spec} {
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high"
    }
    if {$high ne ""} {
        return "at most $high"
    }
    if {$low ne ""} {
        return "at least $low"
    }
    fail "row [dict get $spec name] has no limit"
}

proc corner_cell {spec corner} {
    global figures
    set name [dict get $spec name]
    # rows with samples run at typical unless they name their corners
    if {[dict exists $spec corners]} {
        set named [dict get $spec corners]
    } elseif {[dict exists $spec samples]} {
        set named typical
    } else {
        set named $::corner_names
    }
    if {$corner ni $named} {
        return "n/a"
    }
    if {![dict exists $figures [list $name $corner]]} {
        return "not measured"
    }
    set parts {}
    foreach item [dict get $figures [list $name $corner]] {
        lassign $item qualifier value
        set text [number $value]
        if {[regexp {^temp=(\S+)$} $qualifier -> temperature]} {
            append text " at $temperature C"
        } elseif {$qualifier ne ""} {
            append text " ($qualifier)"
        }
        lappend parts $text
    }
    join $parts ", "
}

# Git state, read before anything is written
proc git_state {folder} {
    if {[catch {exec git -C $folder rev-parse --show-toplevel 2>@1} top]} {
        return {}
    }
    set commit [exec git -C $top rev-parse --short=7 HEAD]
    set changes [exec git -C $top --no-optional-locks status --porcelain --untracked-files=no]
    list $top $commit [expr {$changes eq "" ? "clean tree" : "tree with uncommitted changes"}]
}
set here [git_state $root]
if {$here eq ""} {
    fail "$root is not a git checkout"
}
set there [git_state $report]

# Report inputs that differ from this tree
set inputs [dict get $summary inputs]
set compared 0
set differing {}
dict for {path hash} $inputs {
    if {[string match build/* $path]} {
        continue
    }
    incr compared
    set local [file join $root $path]
    if {![file isfile $local] || [::sha2::sha256 -hex -file $local] ne $hash} {
        lappend differing $path
    }
}

# Calibration timing from the logic
set rtl_path [file join $root rtl hanvex_cal.sv]
set rtl [slurp $rtl_path]
foreach {name pattern} {
    stages       {logic \[(\d+):0\] run_sync;}
    bits         {output logic \[(\d+):0\] trim}
    cal_count    {if \(count == 5'd(\d+)\) begin\s+code\s+<= ZERO_TRIM;}
    search_count {if \(count == 5'd(\d+)\) begin\s+state <= SEARCH;}
    strobe_count {strobe <= \(count == 5'd(\d+)\);}
    bit_count    {if \(count == 5'd(\d+)\) begin\s+// dec high}
    restore      {RESTORE:\s+if \(count == 5'd(\d+)\)}
    release      {RELEASE:\s+if \(count == 5'd(\d+)\)}
} {
    if {![regexp $pattern $rtl -> found]} {
        fail "$rtl_path: cannot find the $name step"
    }
    set timing($name) $found
}
set stages [expr {$timing(stages) + 1}]
set bits [expr {$timing(bits) + 1}]
set bit_cycles [expr {$timing(bit_count) + 1}]
set cal_edge [expr {$stages + $timing(cal_count) + 1}]
set first_equalise [expr {$stages + $timing(search_count) + 1}]
set strobe_cycle [expr {$timing(strobe_count) + 2}]
set search_end [expr {$first_equalise + $bits * $bit_cycles}]
set cal_off [expr {$search_end + $timing(restore) + 1}]
set settle_cycles [expr {$timing(release) + 1}]
set done_edge [expr {$cal_off + $settle_cycles}]

# Block diagram from the README
set readme [slurp [file join $root README.md]]
if {![regexp {## Block diagram\s+```\n(.*?)\n```} $readme -> diagram]} {
    fail "README.md: no block diagram"
}

# R4 from the ratio bench of the core report beside this one
set core [file join [file dirname $report] core]
set r4 {}
foreach corner $corner_names {
    set log [file join $core spec ratio $corner run.log]
    if {![regexp -line {^r4_kohm = (\S+)$} [slurp $log] -> value] || ![string is double -strict $value]} {
        fail "$log: no r4_kohm"
    }
    dict set r4 $corner $value
}
set r4_values [dict values $r4]
set r4_text [format "%.0f kohm at typical, %.0f to %.0f kohm over the corners" [dict get $r4 typical] \
    [tcl::mathfunc::min {*}$r4_values] [tcl::mathfunc::max {*}$r4_values]]

# Area of the drawn cells and estimates of the others
proc instances {} {
    global root
    set counts [dict create]
    foreach file {bgr.spice hanvex.spice} {
        set text [string map {"\n+" " "} [slurp [file join $root spice $file]]]
        foreach line [split $text \n] {
            if {[regexp -nocase {^x\S*\s.*\s(\w+)\s*$} $line -> cell]} {
                dict incr counts $cell
            }
        }
    }
    return $counts
}

proc micrometres {text where} {
    if {![regexp -nocase {^([-+0-9.eE]+)([a-z]*)$} $text -> value suffix] || ![string is double -strict $value]} {
        fail "$where: cannot read '$text'"
    }
    set scale [dict create {} 1e6 u 1 n 1e-3 m 1e3 p 1e-6]
    set suffix [string tolower [string index $suffix 0]]
    if {![dict exists $scale $suffix]} {
        fail "$where: unit of '$text'"
    }
    expr {$value * [dict get $scale $suffix]}
}

# MOS as (W + 1 um)(L + 2 um) for its diffusions and contacts, rppd and cap_cmim as W L
proc footprint {cell} {
    global root
    set path [file join $root build cells $cell.spice]
    set text [string map {"\n+" " "} [slurp $path "netlist (run make netlists)"]]
    set total 0.0
    set devices 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s} $line]} {
            continue
        }
        set parameters [dict create m 1]
        set model {}
        foreach field [lrange $line 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $field -> key value]} {
                dict set parameters [string tolower $key] $value
            } elseif {[regexp {^(sg13_\w+|rppd|cap_cmim|npn13G2\w*)$} $field]} {
                set model $field
            }
        }
        if {$model eq ""} {
            fail "$path: '[lindex $line 0]' is not a device that the estimate knows"
        }
        if {[string match npn13G2* $model]} {
            fail "$path: npn13G2 has no footprint in the estimate"
        }
        set width [micrometres [dict get $parameters w] "$path [lindex $line 0]"]
        set length [micrometres [dict get $parameters l] "$path [lindex $line 0]"]
        set area [expr {[string match sg13_* $model] ? ($width + 1) * ($length + 2) : $width * $length}]
        set total [expr {$total + [dict get $parameters m] * $area}]
        incr devices
    }
    if {$devices == 0} {
        fail "$path: no devices"
    }
    return $total
}

set counts [instances]
set drawn_cells {npn_array res_array ota_trim}
set estimated_cells {ota mirror startup bias latch level_up level_down}
set area_rows {}
set drawn_total 0.0
foreach cell $drawn_cells {
    set gds [file join $root build layout $cell.gds]
    if {![file isfile $gds]} {
        fail "$gds: no such file (run make layout)"
    }
    if {[catch {gds_box $gds $cell} box]} {
        fail $box
    }
    lassign $box x1 y1 x2 y2
    set width [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set area($cell) [expr {$width * $height}]
    set drawn_total [expr {$drawn_total + $area($cell) * [dict get $counts $cell]}]
    lappend area_rows [list $cell [dict get $counts $cell] $area($cell) \
        [format "drawn, box of build/layout/%s.gds, %.2f um by %.2f um" $cell $width $height]]
}
set factor [expr {$area(ota_trim) / [footprint ota_trim]}]
set estimated_total 0.0
foreach cell $estimated_cells {
    if {![dict exists $counts $cell]} {
        fail "spice/bgr.spice and spice/hanvex.spice place no $cell"
    }
    set devices [footprint $cell]
    set each [expr {$devices * $factor}]
    set estimated_total [expr {$estimated_total + $each * [dict get $counts $cell]}]
    lappend area_rows [list $cell [dict get $counts $cell] $each \
        [format "estimate, %.0f um2 of devices times %.2f" $devices $factor]]
}
set logic_reports [glob -nocomplain [file join $report spec flow * logs * hanvex_cal base 6_report.json]]
if {[llength $logic_reports] != 1} {
    fail "[file join $report spec flow]: expected one 6_report.json of the flow run, found [llength $logic_reports]"
}
set metrics [slurp [lindex $logic_reports 0]]
if {![regexp {"finish__design__die__area":\s*([0-9.eE+]+)} $metrics -> die] || !($die > 0)} {
    fail "[lindex $logic_reports 0]: no finish__design__die__area"
}
lappend area_rows [list "hanvex_cal (logic)" 1 $die "die of the OpenROAD flow run in the report"]
set total [expr {$drawn_total + $estimated_total + $die}]

# Open items, as signoff/pending stands
set pending_path [file join $root signoff pending]
set preamble {}
set open_sections {}
set heading "Rows of the specification"
# the file's opening comment runs to its first blank line; later comments are headings
set in_preamble 1
foreach line [split [slurp $pending_path] \n] {
    if {[string trim $line] eq ""} {
        set in_preamble 0
        continue
    }
    if {[regexp {^#\s*(.*)$} $line -> comment]} {
        if {$in_preamble} {
            lappend preamble $comment
        } else {
            set heading $comment
        }
        continue
    }
    set in_preamble 0
    if {![regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
        fail "$pending_path: cannot read '$line'"
    }
    if {[llength $open_sections] == 0 || [lindex $open_sections end 0] ne $heading} {
        lappend open_sections [list $heading {}]
    }
    lset open_sections end 1 [linsert [lindex $open_sections end 1] end [list $key $reason]]
}
if {[llength $open_sections] == 0} {
    fail "$pending_path: no items"
}

# Plots
set listing [file join $root build datasheet plots.tsv]
file mkdir [file dirname $listing]
file delete $listing
if {[catch {exec $python [file join $root tools datasheet_plots.py] $report $plots $listing 2>@1} message]} {
    regsub {\n?child process exited abnormally$} $message {} message
    fail "the plots failed: [string trim $message]"
}
set made {}
set missing {}
set skipped {}
foreach line [split [string trim [slurp $listing]] \n] {
    lassign [split $line \t] kind name file text
    switch -- $kind {
        made {
            lappend made [list $name $file $text]
        }
        missing {
            lappend missing [list $name $text]
        }
        skipped {
            lappend skipped [list $name $file $text]
        }
        default {
            fail "$listing: cannot read '$line'"
        }
    }
}
foreach cell $drawn_cells {
    lappend made [list $cell $cell.png "$cell as drawn by layout/$cell.tcl"]
}
foreach item $made {
    set path [file join $plots [lindex $item 1]]
    if {![file isfile $path]} {
        fail "$path: no such plot (make layout_plots draws the cells)"
    }
    if {[file size $path] > 100000} {
        fail "$path: [file size $path] bytes, over 100 kB"
    }
}

# The datasheet
set date [clock format [file mtime $report_json] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
set text {}
proc say {args} {
    global text
    append text [join $args \n] \n
}

lassign $here here_top here_commit here_state
say "# Hanvex datasheet" ""
say "Generated by \`make datasheet\` (tools/datasheet.tcl, with the plots by tools/datasheet_plots.py), so edit those scripts rather than this file."
# The run is named by its commit and date. The report's folder is a place on the machine that
# made it, which a reader of the datasheet cannot see.
if {$there eq ""} {
    set origin "outside a git checkout, so its commit is not known"
} else {
    lassign $there there_top there_commit there_state
    set origin "at commit $there_commit ($there_state when this file was generated)"
}
say "It was made from the report of \`signoff run signoff/hanvex.toml\` $origin, written on $date, with the verdict SIGNOFF $verdict."
if {$there eq "" || $there_top ne $here_top} {
    say "The limits, pending list, logic, netlists, layouts and README read here are those of commit $here_commit ($here_state)."
}
if {[llength $differing] == 0} {
    say "All $compared source files that the report lists as its inputs match this tree."
} else {
    say "Of the $compared source files that the report lists as its inputs, [llength $differing] differ in this tree: [join $differing {, }]."
}
say ""

say "Hanvex is a self-calibrating, curvature-compensated bandgap reference and bias generator for the analog front end of a CMOS image sensor, on IHP SG13G2."
say "From a 3.0 to 3.6 V supply it gives VREF near 1.000 V, four 5 uA sink and two 5 uA source bias outputs."
say "Three loops force a PTAT, a CTAT and a T·lnT current out of a bipolar and resistor core, and copies of the three sum into one rppd resistor (R4) to give VREF."
say "The T·lnT current flows only above its crossover near 22 C, so it flattens the hot half of the temperature curve."
say "At power-up a small state machine at 1 MHz runs a 6-bit successive-approximation search on the trim DAC of the PTAT loop's amplifier, which cancels that amplifier's offset together with the mismatch of the bipolar pair."
say "" "\`\`\`" $diagram "\`\`\`" ""

say "## Pins" ""
say "| Pin | Direction | Domain | Function |" "|---|---|---|---|"
say "| VDD, VSS | supply | | 3.0 to 3.6 V analog supply and ground |"
say "| VDDD | supply | | 1.2 V supply of the logic and the low side of the level shifters |"
say "| VREF | output | VDD | about 1.000 V, unbuffered, source resistance R4 ($r4_text), load at most 2 pF and no DC current |"
say "| IBN\[3:0\] | output | VDD | 5 uA sinks, compliance 0.5 V to VDD - 0.7 V |"
say "| IBP\[1:0\] | output | VDD | 5 uA sources, compliance 0.5 V to VDD - 0.7 V |"
say "| CLK | input | VDDD | 1 MHz |"
say "| RST_N | input | VDDD | asynchronous reset of the logic, from the chip's power-on reset |"
say "| PD | input | VDDD | power-down, active high |"
say "| RECAL | input | VDDD | a rising edge forces a new calibration |"
say "| CAL_DONE | output | VDDD | high once calibrated |"
say "| TRIM\[5:0\] | output | VDDD | trim code in use, two's complement |"
say ""
set core_date [clock format [file mtime [file join $core spec ratio typical run.log]] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
say "R4 is from the ratio bench of \`signoff/core.toml\` on the extracted res_array, in the report of the same run beside this one (run on $core_date)."
say ""

say "## Integration" ""
say "RST_N must come from the chip's power-on reset and stay low until VDD and VDDD are both in range."
say "The testbenches ramp VDD and VDDD together (over 1 us, 10 us or 1 ms, through 20 ohm), and no bench ramps them in another order."
say "The core's bg_ok can rise early on a slow ramp, and only RST_N then keeps the search from starting on a core that has not settled."
say "At the slow corner with a 1 ms ramp, bg_ok rose at VDD 1.41 V while VREF was 0.28 V (make review, doc/review_runs.rst, runs of 2026-12-25 on the files of 10d5ee2 and 7024029)."
say ""
say "CLK must run at 1 MHz whenever CAL_DONE is low, and also from before a RECAL edge and from the fall of PD until CAL_DONE rises again."
say "It may be stopped only while CAL_DONE is high."
say "VREF is valid only while CAL_DONE is high. PD, RST_N low and a loss of bg_ok clear CAL_DONE at once, without a clock edge."
say ""
say "VREF is unbuffered. It may drive at most 2 pF and no DC current, because R4 is its source resistance and any DC load pulls VREF down."
say "Each bias output must feed the next stage's diode-connected device and stay between 0.5 V and VDD - 0.7 V."
say "The testbenches load every sink with a PMOS diode of 8 um by 4 um to VDD, every source with an NMOS diode of 4 um by 4 um to VSS, and VREF with 2 pF."
say ""
say "Two cases need care."
say "A supply dip during the search can leave a wrong code with CAL_DONE high, so we assert RECAL after such an event."
say "In the same review runs, a dip of 0.5 V for 2 us during bit 3 at the slow corner left bg_ok high and gave code -9 against -1, with VREF at 1.029 V."
say "A level_up output that is high stays high if VDDD is lost, until leakage brings it back, so VDDD should not be removed while VDD stays up."
say ""

say "## Calibration timing" ""
say "The logic counts rising CLK edges from the moment RST_N and bg_ok are both high and PD is low."
say "At 1 MHz an edge is a microsecond, and the first edge can come anywhere in the first microsecond."
say "The steps below are read from rtl/hanvex_cal.sv."
say ""
say "| Step | CLK edge | Time at 1 MHz |" "|---|---|---|"
say "| Reset synchroniser releases the state machine | $stages | $stages us |"
say "| cal and search rise, putting the amplifier in calibration and the held PTAT copies into QB | $cal_edge | $cal_edge us |"
say "| First equalise, trial of the MSB | $first_equalise | $first_equalise us |"
say "| Each of the $bits bits (equalise, [expr {$bit_cycles - 2}] cycles to settle, strobe in cycle $strobe_cycle, decision at its end) | $bit_cycles a bit | $bit_cycles us a bit |"
say "| Last decision, and search falls, which brings back the second stage and the Miller capacitor | $search_end | $search_end us |"
say "| cal falls, which closes the output switch, returns the input to node B and takes the held copies out of QB | $cal_off | $cal_off us |"
say "| CAL_DONE rises after $settle_cycles cycles of settling | $done_edge | $done_edge us |"
say ""
say "A RECAL edge seen while CAL_DONE is high (an earlier edge waits) clears CAL_DONE and runs the sequence again from the settle step."
say "VREF is not held during a recalibration. It moves when cal rises and again when cal falls, and it is valid again once CAL_DONE rises."
say ""
set ready {}
foreach corner $corner_names {
    lappend ready "[corner_cell [dict create name ready_time] $corner] us at $corner"
}
say "From a supply ramp, the core's start and the release of RST_N come first."
say "In the powerup bench (10 us supply ramp, RST_N released at 12 us, the whole circuit on transistors with the logic through d_cosim) the time from the start of the ramp to CAL_DONE with VREF within 0.1% of its final value was [join $ready {, }], against at most 150 us."
# the same bench at the two crossings of supply and temperature that the corners leave out, held
# to the ready_time row's limit
set ready_max ""
foreach spec $specs {
    if {[dict get $spec name] eq "ready_time"} {
        set ready_max [dict get $spec max]
    }
}
foreach {row where} {
    ready_time_cold_high_supply "-40 C, VDD 3.6 V and VDDD 1.32 V"
    ready_time_hot_low_supply "85 C, VDD 3.0 V and VDDD 1.08 V"
} {
    set times {}
    set over {}
    foreach corner $corner_names {
        if {![dict exists $figures [list $row $corner]]} {
            lappend times "not measured at $corner"
            continue
        }
        set value [lindex [dict get $figures [list $row $corner]] 0 1]
        lappend times "[number $value] us at $corner"
        if {$ready_max ne "" && $value > $ready_max} {
            lappend over $corner
        }
    }
    say "At $where, each corner with its own process and passives, it was [join $times {, }] (row $row)."
    foreach corner $over {
        say "A power-up at $where at the $corner corner takes longer than the $ready_max us of the row, and the row stands unmet in signoff/pending."
    }
}
say "CAL_DONE can rise before VREF is within 0.1% of its final value, and the times above count the later of the two."
say ""

say "## Performance" ""
say "The corners of the specification are these."
say ""
say "| Corner | Process | VDD | Temperature | Passives and bipolars |" "|---|---|---|---|---|"
foreach corner $corners {
    set passives [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    say "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd] V | [dict get $corner temp] C | $passives |"
}
say ""
say "Every row of the specification is listed with its figure at each corner from the report."
say "n/a marks a corner that the row does not name, and \"not measured\" a corner that the row names but whose run gave no figure."
say "Source names the netlists that the bench simulated, read from the cells of its runs."
say "Status is signoff's own, which says \"on the schematic\" whenever any cell of the bench ran from its schematic, even with ota_trim and res_array extracted."
say "Stretch rows are printed and gate nothing."
say "Noise is from .noise with the trim code held after the search, since ngspice has no periodic noise analysis."
say ""
say "| Row | Limit | Unit | [join $corner_names { | }] | Source | Status |"
say "|---|---|---|[string repeat ---| [llength $corner_names]]---|---|"
foreach spec $specs {
    set name [dict get $spec name]
    set about [dict get $spec about]
    if {![dict exists $status $about]} {
        fail "$table_md: no row '$about'"
    }
    set bench [lindex [split [dict get $spec figure] .] 0]
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    set cells [lmap corner $corner_names {corner_cell $spec $corner}]
    say "| [string map {| \\|} $about] | [limit_text $spec] | $unit | [join $cells { | }] | [source_of $bench] | [dict get $status $about] |"
}
say ""

# Rows of signoff/hanvex.toml that run a bench beyond the corners
set spec_abouts [lmap spec $specs {dict get $spec about}]
set extra {}
foreach item $table_rows {
    lassign $item about line
    if {$about ni $spec_abouts} {
        lappend extra $line
    }
}
if {[llength $extra]} {
    say "signoff/hanvex.toml adds these rows, which run a bench at conditions that the corners leave out, as in signoff's own table."
    say ""
    say "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |" "|---|---|---|---|---|---|---|---|"
    say {*}$extra
    say ""
}

set unmet {}
dict for {check body} [dict get $summary checks] {
    if {![dict exists $body items]} {
        continue
    }
    foreach item [dict get $body items] {
        if {[dict get $item status] ni {pass n/a}} {
            set line "- $check [dict get $item name], [dict get $item status]: [dict get $item text]"
            if {[dict exists $item pending]} {
                append line " (listed in signoff/pending)"
            }
            lappend unmet $line
        }
    }
    if {[dict exists $body notes]} {
        foreach note [dict get $body notes] {
            if {[regexp {^stretch row (\S+), (.*)$} $note -> name words] && ![string match met* $words]} {
                lappend unmet "- $check $name (stretch): $words"
            }
        }
    }
}
if {[llength $unmet]} {
    say "These items of the report were not met, in signoff's words."
    say ""
    say {*}$unmet
    say ""
}

say "## Plots" ""
say "Each plot is drawn from files in the run folders of the report named at the top."
say ""
foreach item $made {
    lassign $item name file caption
    if {$name in $drawn_cells} {
        continue
    }
    say "!\[$caption\](plots/$file)" "" "[string toupper $caption 0 0]."
    foreach skip $skipped {
        lassign $skip plot where reason
        if {$plot eq $name} {
            say "[string toupper $where 0 0] is left out, because $reason."
        }
    }
    say ""
}
if {[llength $missing]} {
    say "These plots are missing from this report."
    say ""
    foreach item $missing {
        lassign $item name reason
        say "- $name: $reason."
    }
    say ""
}
say "The drawn cells are below, as \`make layout_plots\` (tools/plot_layout.py) draws them from build/layout, not from the report."
say ""
foreach cell $drawn_cells {
    say "!\[$cell\](plots/$cell.png)" ""
}

say "## Area" ""
say "The drawn cells are measured from their layouts in this tree. The other cells are not drawn yet, so their areas are estimates."
say [format "Each estimate counts (W + 1 um)(L + 2 um) for a MOS and W L for an rppd or cap_cmim, from the cell's netlist in build/cells, and multiplies the sum by %.2f, the ratio of ota_trim's drawn box to the same count on its schematic." $factor]
say "The logic is the die that the OpenROAD flow run of the report placed it in."
say ""
say "| Cell | Instances | Area each (um2) | Area (um2) | Basis |" "|---|---|---|---|---|"
foreach row $area_rows {
    lassign $row cell count each basis
    say [format "| %s | %d | %.0f | %.0f | %s |" $cell $count $each [expr {$each * $count}] $basis]
}
say [format "| Total | | | %.0f | %.0f um2 drawn, %.0f um2 estimated, %.0f um2 logic |" $total $drawn_total $estimated_total $die]
say ""
say [format "That is %.3f mm2, of which %.0f%% is estimated. It leaves out the routing between cells, guard rings and pads." \
    [expr {$total / 1e6}] [expr {100 * $estimated_total / $total}]]
say ""

say "## Open items" ""
say "These are the items of signoff/pending at commit $here_commit, quoted as they stand under the file's own headings."
say ""
foreach comment $preamble {
    say "> $comment"
}
say ""
foreach section $open_sections {
    lassign $section heading rows
    say "**$heading**" ""
    say "| Item | Reason |" "|---|---|"
    foreach row $rows {
        lassign $row key reason
        say "| $key | [string map {| \\|} $reason] |"
    }
    say ""
}

set temporary $out.new
set channel [open $temporary w]
puts -nonewline $channel $text
close $channel
file rename -force $temporary $out
puts "datasheet: wrote $out, [llength $made] plots, [llength $missing] missing"
