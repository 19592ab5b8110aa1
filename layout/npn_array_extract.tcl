# Magic script: extracts build/layout/npn_array.gds with capacitance into npn_array.spice here

set root [file normalize [file join [file dirname [info script]] ..]]

drc off
gds readonly true
gds read [file join $root build layout npn_array.gds]
if {[cellname list exists npn13G2] eq 0} {
    error "npn_array.gds holds no npn13G2"
}
load npn_array

select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o npn_array.spice
quit -noprompt
