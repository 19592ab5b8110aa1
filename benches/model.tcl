#!/usr/bin/env tclsh
# model: fit the real-number model from block runs at this corner, then compare its VREF with the transistors'

set root [file normalize [file join [file dirname [info script]] ..]]
set decks [file join $root benches model]
set ngspice_seconds 900
set icarus_seconds 300

# Codes at which the model's VREF is compared with the transistors'
set codes {0 4 -4}

set boltzmann 1.380649e-23
set charge 1.602176634e-19
set t0 300.15

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Columns of a wrdata file, which repeats the sweep variable before every vector
proc read_columns {path count points} {
    set columns [lrepeat [expr {$count + 1}] {}]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2 * $count} {
            fail "$path line $number: [llength $fields] columns, expected [expr {2 * $count}]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *nan* $field] || [string match -nocase *inf* $field]} {
                fail "$path line $number: '$field' is not a number"
            }
        }
        lset columns 0 end+1 [lindex $fields 0]
        for {set vector 0} {$vector < $count} {incr vector} {
            lset columns [expr {$vector + 1}] end+1 [lindex $fields [expr {2 * $vector + 1}]]
        }
    }
    if {[llength [lindex $columns 0]] != $points} {
        fail "$path: [llength [lindex $columns 0]] points, expected $points"
    }
    return $columns
}

# Least squares by the normal equations, columns scaled to one
proc least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    set scales [lrepeat $size 0.0]
    foreach row $rows {
        for {set j 0} {$j < $size} {incr j} {
            set magnitude [expr {abs([lindex $row $j])}]
            if {$magnitude > [lindex $scales $j]} {
                lset scales $j $magnitude
            }
        }
    }
    foreach scale $scales {
        if {$scale == 0} {
            error "a column of the fit is zero"
        }
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line [lrepeat [expr {$size + 1}] 0.0]
        lappend matrix $line
    }
    foreach row $rows value $values {
        for {set i 0} {$i < $size} {incr i} {
            set a [expr {[lindex $row $i] / [lindex $scales $i]}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $a * [lindex $row $j] / [lindex $scales $j]}]
            }
            lset matrix $i $size [expr {[lindex $matrix $i $size] + $a * $value}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "the fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    set result {}
    foreach value $solution scale $scales {
        lappend result [expr {$value / $scale}]
    }
    return $result
}

proc largest_residual {rows values coefficients} {
    set worst 0.0
    foreach row $rows value $values {
        set fitted 0.0
        foreach x $row c $coefficients {
            set fitted [expr {$fitted + $x * $c}]
        }
        set worst [expr {max($worst, abs($fitted - $value))}]
    }
    return $worst
}

# Quadratic in temperature about 27 C
proc fit_quadratic {temperatures values} {
    set rows {}
    foreach temperature $temperatures {
        set dt [expr {$temperature - 27.0}]
        lappend rows [list 1.0 $dt [expr {$dt * $dt}]]
    }
    return [least_squares $rows $values]
}

proc quadratic {coefficients temperature} {
    lassign $coefficients c0 c1 c2
    set dt [expr {$temperature - 27.0}]
    return [expr {$c0 + $dt * ($c1 + $dt * $c2)}]
}

proc mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

proc largest_deviation {fitted temperatures values} {
    set worst 0.0
    foreach temperature $temperatures value $values {
        set error [expr {abs([quadratic $fitted $temperature] - $value)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Write a deck from the header, netlist, extra includes and a body, and run it
proc simulate {name includes} {
    global decks directory header netlist ngspice_seconds
    set body [split [read_text [file join $decks $name.sp]] \n]
    set lines [list [lindex $body 0] ".include $header" ".include $netlist"]
    foreach path $includes {
        lappend lines ".include $path"
    }
    lappend lines {*}[lrange $body 1 end]
    write_text [file join $directory model_$name.sp] "[join $lines \n]\n"

    set status [catch {exec timeout $ngspice_seconds ngspice -b model_$name.sp >& model_$name.log} message]
    set log [read_text model_$name.log]
    if {$status} {
        fail "ngspice failed on model_$name.sp ($message); see [file join $directory model_$name.log]"
    }
    foreach pattern {{(?i)^error} {(?i)singular matrix} {(?i)timestep too small} {(?i)simulation\(s\) aborted}
                     {(?i)no such vector} {(?i)doanalyses} {(?i)gmin stepping failed} {(?i)source stepping failed}} {
        if {[regexp -line -- $pattern $log match]} {
            fail "ngspice: '[string trim $match]' in model_$name.log"
        }
    }
}

if {![info exists env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set; run the bench through signoff"
}
set directory $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
if {![info exists env(SIGNOFF_VDD)] || ![string is double -strict $env(SIGNOFF_VDD)]} {
    fail "SIGNOFF_VDD is not set"
}
set supply $env(SIGNOFF_VDD)
cd $directory

# Block runs
simulate npn {}
simulate res {}
simulate loops {}
set core_includes {}
foreach path {spice/bgr.spice spice/hanvex.spice benches/loads.spice benches/nodeset.spice} {
    lappend core_includes [file join $root $path]
}
simulate core $core_includes

# npn13G2 unit: VBE against current and temperature, from QA (4 units), QB (32), QP and QK (16)
set groups {{1.5e-6 4} {1.5e-6 32} {1.25e-6 16} {1.3e-6 16}}
set rows {}
set values {}
foreach {file scale} {npn_1.dat 1 npn_4.dat 4} {
    set columns [read_columns $file 4 26]
    set temperatures [lindex $columns 0]
    foreach group $groups vbes [lrange $columns 1 end] {
        lassign $group current units
        set unit_current [expr {$current * $scale / $units}]
        foreach temperature $temperatures vbe $vbes {
            set kelvin [expr {$temperature + 273.15}]
            set vt [expr {$boltzmann * $kelvin / $charge}]
            set tau [expr {$kelvin / $t0 - 1.0}]
            set log_current [expr {log($unit_current)}]
            lappend rows [list [expr {$vt * $log_current}] [expr {$vt * $log_current * $tau}] $vt \
                [expr {$vt * log($kelvin / $t0)}] $tau [expr {$tau * $tau}]]
            lappend values $vbe
        }
    }
}
set vbe_fit [least_squares $rows $values]
figure vbe_fit_err_uv [expr {1e6 * [largest_residual $rows $values $vbe_fit]}]

# Resistor strings
set columns [read_columns res.dat 4 26]
set temperatures [lindex $columns 0]
set resistor_fits {}
foreach volts [lrange $columns 1 end] {
    set ohms {}
    foreach value $volts {
        lappend ohms [expr {$value / 1e-6}]
    }
    lappend resistor_fits [fit_quadratic $temperatures $ohms]
}

# Loops: copy ratios, offsets, supply slopes, bias outputs and trim weights
set names {a b d e p k ref ibn ibp offset_ptat offset_ctat offset_tlnt}
set trim_codes {-32 -16 -8 -2 2 8 16 31}
set runs {base ptat ctat tlnt supply}
foreach code $trim_codes {
    lappend runs code_[string map {- m} $code]
}
foreach run $runs {
    set columns [read_columns loops_$run.dat [llength $names] 26]
    set temperatures [lindex $columns 0]
    foreach name $names values [lrange $columns 1 end] {
        set data($run,$name) $values
    }
}

# ratio of one output to a sensed branch: direct, or from the change of both in a run
proc ratio {run output branch} {
    global data
    set result {}
    foreach o0 $data(base,$output) b0 $data(base,$branch) o1 $data($run,$output) b1 $data($run,$branch) {
        if {$run eq "base"} {
            lappend result [expr {$o0 / $b0}]
        } else {
            if {$b1 == $b0} {
                fail "the $run run did not move branch $branch"
            }
            lappend result [expr {($o1 - $o0) / ($b1 - $b0)}]
        }
    }
    return $result
}

set ratio_list {
    A_B   base a   b
    P_B   base p   b
    REF_B ptat ref b
    K_B   ptat k   b
    REF_D ctat ref d
    K_D   ctat k   d
    REF_E tlnt ref e
}
set parameters {}
set supply_step 0.1
foreach {key run output branch} $ratio_list {
    set ratio_fit($key) [fit_quadratic $temperatures [ratio $run $output $branch]]
}

# Supply slopes. A direct ratio's change in the supply run gives its own. VREF and K sum copies
# of every line, so their copies share one relative slope: the change of the total beyond what
# the branches' own changes explain.
set slope(A_B) {}
set slope(P_B) {}
foreach b0 $data(base,b) b1 $data(supply,b) a0 $data(base,a) a1 $data(supply,a) p0 $data(base,p) p1 $data(supply,p) {
    lappend slope(A_B) [expr {($a1 / $b1 - $a0 / $b0) / $supply_step}]
    lappend slope(P_B) [expr {($p1 / $b1 - $p0 / $b0) / $supply_step}]
}
foreach {sum keys} {ref {REF_B REF_D REF_E} k {K_B K_D}} {
    set excess {}
    foreach temperature $temperatures total0 $data(base,$sum) total1 $data(supply,$sum) \
            b1 $data(supply,b) d1 $data(supply,d) e1 $data(supply,e) {
        set predicted 0.0
        foreach key $keys branch [lrange [list $b1 $d1 $e1] 0 [expr {[llength $keys] - 1}]] {
            set predicted [expr {$predicted + [quadratic $ratio_fit($key) $temperature] * $branch}]
        }
        lappend excess [expr {($total1 - $predicted) / $total0 / $supply_step}]
    }
    foreach key $keys {
        set slope($key) [expr {[lindex $ratio_fit($key) 0] * [mean $excess]}]
    }
}
foreach {key run output branch} $ratio_list {
    if {[llength $slope($key)] > 1} {
        set slope($key) [mean $slope($key)]
    }
    lappend parameters ${key}_0 [lindex $ratio_fit($key) 0] ${key}_1 [lindex $ratio_fit($key) 1] \
        ${key}_2 [lindex $ratio_fit($key) 2] ${key}_V $slope($key)
}

foreach {key name} {OS_PTAT offset_ptat OS_CTAT offset_ctat OS_TLNT offset_tlnt} {
    set fit [fit_quadratic $temperatures $data(base,$name)]
    set slopes {}
    foreach v0 $data(base,$name) v1 $data(supply,$name) {
        lappend slopes [expr {($v1 - $v0) / $supply_step}]
    }
    lappend parameters ${key}_0 [lindex $fit 0] ${key}_1 [lindex $fit 1] ${key}_2 [lindex $fit 2] ${key}_V [mean $slopes]
    figure [string tolower $key]_27_uv [expr {1e6 * [lindex $fit 0]}]
}

foreach {key output run branch} {IBN_B ibn ptat b IBN_D ibn ctat d IBP_B ibp ptat b IBP_D ibp ctat d} {
    set gains {}
    foreach value [ratio $run $output $branch] {
        lappend gains [expr {abs($value)}]
    }
    set fit [fit_quadratic $temperatures $gains]
    lappend parameters ${key}_0 [lindex $fit 0] ${key}_1 [lindex $fit 1] ${key}_2 [lindex $fit 2]
}

# The DAC's curve: the PTAT amplifier's offset change from zero trim against the code c and the
# temperature, as (T/T0) * (c*(A1 + B1*dt + C1*dt^2) + c^2*(A2 + B2*dt) + c^3*(A3 + B3*dt)),
# plus M0 + M1*dt + M2*dt^2 whenever the sign bit is set. The step follows the input pair's
# n*VT, so it is nearly proportional to T. The sign bit's term is the MSB's shortfall against
# the other 31 units, about 1.2 LSB.
set trim_names {TRIM_A1 TRIM_B1 TRIM_C1 TRIM_A2 TRIM_B2 TRIM_A3 TRIM_B3 TRIM_M0 TRIM_M1 TRIM_M2}
set rows {}
set changes {}
foreach code $trim_codes {
    set run code_[string map {- m} $code]
    set sign [expr {$code < 0 ? 1.0 : 0.0}]
    foreach temperature $temperatures v0 $data(base,offset_ptat) v1 $data($run,offset_ptat) {
        set ratio [expr {($temperature + 273.15) / $t0}]
        set dt [expr {$temperature - 27.0}]
        lappend rows [list [expr {$ratio * $code}] [expr {$ratio * $dt * $code}] [expr {$ratio * $dt * $dt * $code}] \
            [expr {$ratio * $code ** 2}] [expr {$ratio * $dt * $code ** 2}] \
            [expr {$ratio * $code ** 3}] [expr {$ratio * $dt * $code ** 3}] \
            $sign [expr {$sign * $dt}] [expr {$sign * $dt * $dt}]]
        lappend changes [expr {$v1 - $v0}]
    }
}
set trim_fit [least_squares $rows $changes]
set worst [largest_residual $rows $changes $trim_fit]
foreach name $trim_names value $trim_fit {
    lappend parameters $name $value
    set trim($name) $value
}
figure trim_step_27_uv [expr {-1e6 * $trim(TRIM_A1)}]
figure trim_msb_shortfall_27_lsb [expr {$trim(TRIM_M0) / $trim(TRIM_A1)}]
figure trim_fit_err_uv [expr {1e6 * $worst}]
if {$trim(TRIM_A1) >= 0} {
    fail [format "the trim code raises the PTAT amplifier's offset (%.3g V a step), so the search would run away" $trim(TRIM_A1)]
}

# Model parameters
set vbe_names {VBE_N0 VBE_N1 VBE_B VBE_C VBE_D VBE_E}
set lines {}
foreach name $vbe_names value $vbe_fit {
    lappend lines [format "  .%s(%.12g)" $name $value]
}
foreach string {R1 R2 R3 R4} fit $resistor_fits {
    foreach index {0 1 2} value $fit {
        lappend lines [format "  .%s_%d(%.12g)" $string $index $value]
    }
}
lappend lines [format "  .VDD_FIT(%.12g)" $supply]
foreach {name value} $parameters {
    lappend lines [format "  .%s(%.12g)" $name $value]
}
# the fit names its corner and commit, since make model_fits keeps it for the logic bench
if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
    set commit "no git commit"
} elseif {![catch {exec git -C $root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
    append commit " with uncommitted changes"
}
set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
write_text model_fit.svh "// Generated by benches/model.tcl from the block runs at the $corner corner, $commit\n[join $lines ,\n]\n"

# Model, through the real calibration logic, in Icarus
set image [file join $directory model_sweep.vvp]
set sources [list [file join $root benches model_sweep.sv] [file join $root rtl hanvex_model.sv] [file join $root rtl hanvex_cal.sv]]
if {[catch {exec timeout $icarus_seconds iverilog -g2012 -I $directory -DSUPPLY=$supply -DVDDD_SUPPLY=$env(SIGNOFF_VDDD) \
        -DCORNER_TEMP=$env(SIGNOFF_TEMP) -o $image {*}$sources 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec timeout $icarus_seconds vvp -n $image 2>@1} output]} {
    fail "vvp: $output"
}
write_text model_sweep.log $output
foreach line [split $output \n] {
    if {[string match *FAIL* $line]} {
        fail "model_sweep: $line"
    }
    if {[regexp {^vref (-?\d+) (\S+) (\S+)$} $line -> code temperature value]} {
        set model($code,[format %.1f $temperature]) $value
    } elseif {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
        figure $name $value
    }
}

# Comparison with the transistors
set worst 0.0
foreach code $codes {
    set name [string map {- m} $code]
    set code_worst 0.0
    foreach {half points} {cold 14 hot 13} {
        lassign [read_columns core_${name}_$half.dat 1 $points] temperatures vrefs
        foreach temperature $temperatures vref $vrefs {
            set key $code,[format %.1f $temperature]
            if {![info exists model($key)]} {
                fail "the model printed no VREF at code $code and $temperature C"
            }
            set error [expr {abs($model($key) - $vref)}]
            set code_worst [expr {max($code_worst, $error)}]
        }
    }
    figure vref_err_code_${name}_mv [expr {1e3 * $code_worst}]
    set worst [expr {max($worst, $code_worst)}]
}
figure vref_err_mv [expr {1e3 * $worst}]
