# layout/npn_array_netlist.tcl on small netlists in Magic's form

source [file join [file dirname [info script]] harness.tcl]

set scratch [file join $root build unit npn_array_netlist]
file delete -force $scratch
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc mend {extracted} {
    set output [file join $::scratch out.spice]
    file delete -force $output
    set status [catch {exec [info nameofexecutable] [file join $::root layout npn_array_netlist.tcl] \
        $extracted $::schematic $output 2>@1} message]
    dict create code $status message $message output $output
}

set schematic [write_file schematic.spice {** sch_path: npn_array.sch
.subckt npn_array A C P K VSS
*.PININFO A:B C:B P:B K:B VSS:B
XQA1 A A VSS VSS npn13G2 Nx=1 selft=0
XQD1 VSS VSS VSS VSS npn13G2 Nx=1 selft=0
.ends
}]

set magic {* NGSPICE file created from npn_array.ext - technology: ihp-sg13g2

.subckt npn13G2 m1_n70_n157# a_n630_n626# w_n203_n494# a_n185_196#
X0 a_n185_196# w_n203_n494# a_n7_n90# a_n630_n626# npn13g2 le=70n we=0.9u
**devattr s=2520,388
C0 m1_n70_n157# w_n203_n494# 0.1f
C1 a_n185_196# w_n203_n494# 0.02f
C2 m1_n70_n157# a_n630_n626# 0.3f
.ends

.subckt npn_array VSS K P C A
Xnpn13G2_0 VSS VSS A A npn13G2
Xnpn13G2_1 VSS VSS VSS VSS npn13G2
C0 A VSS 2f
C1 C K 1f
.ends
}

test npn_array_netlist_mended {
    set result [mend [write_file good.spice $magic]]
    if {[dict get $result code]} {
        error [dict get $result message]
    }
    set text [read_file [dict get $result output]]
    foreach line {
        ".subckt npn_array A C P K VSS"
        "Xnpn13G2_0 A A VSS VSS npn13G2 Nx=1 selft=0"
        "Xnpn13G2_1 VSS VSS VSS VSS npn13G2 Nx=1 selft=0"
        "C0 A VSS 2.1f"
        "C1 C K 1f"
    } {
        if {[string first "\n$line\n" $text] < 0} {
            error "no line '$line' in\n$text"
        }
    }
    if {[regexp -nocase {\.subckt npn13g2} $text]} {
        error "the kit's npn13G2 is defined in the netlist"
    }
}

test npn_array_netlist_empty {
    set result [mend [write_file empty.spice ""]]
    if {[dict get $result code] == 0 || [file exists [dict get $result output]]} {
        error "an empty extraction gave a netlist"
    }
}

test npn_array_netlist_wrong_emitter {
    set result [mend [write_file wide.spice [string map {le=70n le=0.5u} $magic]]]
    if {[dict get $result code] == 0} {
        error "an emitter of 0.5 by 0.9 um passed as npn13G2 units"
    }
}

file delete -force $scratch
