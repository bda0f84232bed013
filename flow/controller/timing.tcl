# one corner of the routed controller: Liberty, SDC (with its 5% derate) and extracted parasitics
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(TIMING_LIBERTY)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

extract_parasitics -ext_model_file $::env(RCX_RULES)

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
