set corner $::env(HANVEX_CORNER)
set results $::env(HANVEX_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_db $results/6_final.odb
if {$corner eq "slow"} {
  read_liberty $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
} else {
  read_liberty $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
}
set ::clock_tree_built 1
read_sdc $::env(HANVEX_ROOT)/flow/hanvex_cal.sdc
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack = [format %.3f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
