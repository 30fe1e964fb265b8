foreach name {FLOW_RESULTS RETIME_CORNER RETIME_LIBERTY} {
  if { ![info exists ::env($name)] } {
    puts stderr "retime: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)
set corner $::env(RETIME_CORNER)

# one corner a session, because leakage and latencies mix when several are loaded
define_corners $corner
read_liberty -corner $corner $::env(RETIME_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set scene [sta::find_scene $corner]
foreach check {max min} {
  puts "retime slack $corner $check [sta::worst_slack_scene $scene $check]"
}
puts "retime leakage $corner [lindex [sta::design_power $scene] 2]"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
exit 0
