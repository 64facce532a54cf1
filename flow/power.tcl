# power of the routed logic at the typical library, with activity from a VCD
# env: LIBERTY_FILES NETLIST SPEF SDC VCD SCOPE

foreach library $::env(LIBERTY_FILES) {
  read_liberty $library
}
read_verilog $::env(NETLIST)
link_design stofrac_ctrl
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation
report_power -digits 6
