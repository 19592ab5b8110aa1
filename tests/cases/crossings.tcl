# Crossing cases: each block's shortest bench at the crossings of the specification's ranges

# checks of the block benches, taken from the CI cases
source [file join $root tests cases blocks.tcl]
foreach block {bias latch level_up level_down} {
    set block_checks($block) [lindex [lsearch -index 0 -inline $cases ${block}_typical] 4]
}

set crossings {slow_cold_high fast_hot_low typical_cold ss_bcs ff_wcs}

# Node A and the PTAT drop across R1 for the ota_trim bench. Where a crossing keeps the HBT corner
# and temperature of slow or fast, it takes that corner's levels from tests/cases/review.tcl, so
# that only the supply differs from the review run. The others take node A from QA's VBE in
# benches/dvbe.sp at the same crossing (737, 633 and 647 mV), and delta_vbe is VT ln8.
set levels {
    slow_cold_high {node_a 0.80 delta_vbe 0.0418}
    fast_hot_low {node_a 0.55 delta_vbe 0.0642}
    typical_cold {node_a 0.74 delta_vbe 0.0418}
    ss_bcs {node_a 0.63 delta_vbe 0.054}
    ff_wcs {node_a 0.65 delta_vbe 0.054}
}

# R4 over R1 as drawn, in short segments
set drawn_ratio [apply {{path} {
    source $path
    foreach {name top bottom long short role} $strings {set count($name) [expr {$long_units * $long + $short}]}
    return [expr {double($count(R4)) / $count(R1)}]
}} [file join $root cells res_array_table.tcl]]

set cases {}
foreach crossing $crossings {
    foreach block {bias latch level_up level_down} {
        lappend cases [list ${block}_$crossing tests/blocks/$block.sp $crossing {} $block_checks($block)]
    }

    # ota_trim with the latch, one small offset; the search runs 160 us of transient
    lappend cases [list ota_trim_${crossing}_m2_3p1 tests/blocks/ota_trim_latch.sp $crossing \
        [dict merge [dict get $levels $crossing] {offset_mv 3.1 offset_side 2}] $trim_checks 40]

    # row benches of the drawn cells, on their schematics, with their rows' limits
    lappend cases [list npn_array_dvbe_$crossing benches/dvbe.sp $crossing {} {
        {{$dvbe_err_pct >= -5 && $dvbe_err_pct <= 5} "dVBE within 5% of VT ln8 (npn_dvbe)"}
    }]
    lappend cases [list res_array_ratio_$crossing benches/ratio.sp $crossing {} [list \
        [list "abs(100 * (\$r4_kohm / \$r1_kohm / $drawn_ratio - 1)) <= 0.1" \
            "R4 / R1 within 0.1% of the ratio of lengths in short segments (res_ratio)"]]]
    lappend cases [list ota_trim_follower_$crossing benches/follower.sp $crossing {} {
        {{abs($offset_code0_mv) <= 0.5} "offset at code 0 at most 0.5 mV (ota_offset)"}
    }]
}

# ota, mirror and startup have no bench of their own short enough to run here. They are
# simulated only inside the whole core (benches/startup.sp, powerup.sp, tc.sp and the loop bench).

# Cases that miss stay in, named here with the reason (doc/crossings.rst). At ff_wcs the closed-loop
# null falls at code 6.59 and the search rounds about a fifth of a code low. A trial with the PTAT
# current held at its final value still ended at 6, so the held current gives only half of that.
set listed_misses [dict create \
    ota_trim_ff_wcs_m2_3p1 "search ends one code below the closed-loop ideal (R4), and only half of the shortfall comes from the held PTAT current: code 6 against 7, 0.28 mV from CAL_DONE and from DC" \
]
