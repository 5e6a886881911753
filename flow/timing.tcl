# one corner per session, so no latency mixes the slow and fast libraries
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation -report_unannotated
if {![check_setup -verbose]} {
  error "check_setup found unclocked or unconstrained paths"
}
report_tns -digits 3
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap fanout}
report_check_types -violators -digits 3

# routed antenna check on the same database
set antenna_nets [check_antennas]

puts "result setup_slack_ns [sta::worst_slack -max]"
puts "result hold_slack_ns [sta::worst_slack -min]"
puts "result antenna_nets $antenna_nets"
