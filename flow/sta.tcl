# one library corner of the routed netlist, with the derate of the constraints
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design kg_ctrl
read_spef $::env(FLOW_SPEF)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

check_setup -verbose
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -digits 3

puts "electrical checks begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3
puts "electrical checks end"
puts "pulse checks begin"
report_check_types -min_pulse_width -min_period -violators -digits 3
puts "pulse checks end"

puts "figure setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
