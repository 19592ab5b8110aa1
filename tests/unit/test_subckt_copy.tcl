# Unit tests of tools/subckt_copy.tcl, which benches/loop.tcl uses to break the loops

source [file join [file dirname [info script]] harness.tcl]
source [file join $root tools subckt_copy.tcl]

set core [case subckt_copy_core.spice]

proc expect_text {actual path} {
    set expected [string trimright [read_text $path] \n]
    if {$actual ne $expected} {
        error "output differs from [file tail $path]:\n$actual"
    }
}

# b is renamed on xptat only, and bx, bb and the other subckt's b stay
test rename_one_instance {
    set result [run_tool subckt_copy $::core core core_loop xptat b b_in]
    if {[dict get $result code] != 0} {
        error [dict get $result stderr]
    }
    expect_text [dict get $result stdout] [case subckt_copy_b.spice]
}

test rename_on_continuation_line {
    set lines [copy_subckt [read_text $::core] core core_loop {{xptat bx bx_in}}]
    set text [join $lines \n]
    if {![string match "*\n+ bx_in gate amp_trim\n*" $text]} {
        error "bx was not renamed on the + line: $text"
    }
    if {[string first "xspare VDD VSS b bx d b gate ota" $text] < 0} {
        error "xspare changed: $text"
    }
}

test rename_twice_on_one_instance {
    set lines [copy_subckt [read_text $::core] core core_loop {{xptat b b_in} {xptat bx bx_in}}]
    if {[lsearch -exact $lines "xptat VDD VSS bias bias a b_in"] < 0 || [lsearch -exact $lines "+ bx_in gate amp_trim"] < 0} {
        error "expected both nets renamed: [join $lines \n]"
    }
}

test every_use_on_the_instance {
    set lines [copy_subckt [read_text $::core] core core_loop {{xspare b b_x}}]
    if {[lsearch -exact $lines "xspare VDD VSS b_x bx d b_x gate ota"] < 0} {
        error "expected b renamed twice on xspare: [join $lines \n]"
    }
}

test nets_of_the_core {
    set nets [lsort [subckt_nets [read_text $::core] core]]
    set expected [lsort {vdd vss out a c p k b d e bias bx gate gate_c}]
    if {$nets ne $expected} {
        error "got $nets, expected $expected"
    }
}

# Failures
foreach {name arguments pattern} {
    missing_instance {core core_loop xtlnt e e_in} {no instance xtlnt in subckt core}
    missing_net      {core core_loop xctat b b_in} {instance xctat has no net b}
    model_not_a_net  {core core_loop xctat ota ota_in} {instance xctat has no net ota}
    parameter_not_a_net {core core_loop xctat w w_in} {instance xctat has no net w}
    existing_net     {core core_loop xptat b bx} {net bx already exists in subckt core}
    missing_subckt   {bgr bgr_loop xptat b b_in} {no subckt bgr}
    odd_arguments    {core core_loop xptat b} {usage}
} {
    test fails_$name [string map [list ARGUMENTS [list $arguments] PATTERN [list $pattern]] {
        assert_fails [run_tool subckt_copy $::core {*}ARGUMENTS] PATTERN
    }]
}

test fails_on_a_missing_file {
    assert_fails [run_tool subckt_copy [case subckt_copy_missing.spice] core core_loop xptat b b_in] {no such file}
}
