# Routed controller timed at one corner

# Read the routed design with this corner's Liberty alone, so that no clock
# latency mixes two corners.
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $::env(FLOW_CORNER) $::env(FLOW_LIBERTY)"

# worst paths, the gating checks (the SDC lists their pins in gating_enables) and
# the constraints as read
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
foreach enable $gating_enables {
  report_checks -to $enable -path_delay min_max -format full_clock_expanded
  puts "gating check [get_full_name $enable] setup [get_property $enable slack_max] hold [get_property $enable slack_min]"
}
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
