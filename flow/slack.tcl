# worst setup and hold slack of the routed logic at one library corner
# env: LIBERTY_FILES NETLIST SPEF SDC

foreach library $::env(LIBERTY_FILES) {
  read_liberty $library
}
read_verilog $::env(NETLIST)
link_design stofrac_ctrl
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2
report_checks -path_delay min -group_path_count 3 -digits 2
check_setup -verbose

puts "time_unit_s = [sta::unit_scale time]"
puts "mon_clk_period = [get_property [get_clocks mon_clk] period]"
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
