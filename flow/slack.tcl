# worst setup and hold slack of the routed logic at one library corner
# env: LIBERTY_FILES NETLIST SPEF SDC

source [file join [file dirname [info script]] load.tcl]

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -digits 2
check_setup -verbose

puts "time_unit_s = [sta::unit_scale time]"
puts "mon_clk_period = [get_property [get_clocks mon_clk] period]"
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
