# the routed logic at the libraries given, with its extracted wires and the committed constraints
# env: LIBERTY_FILES NETLIST SPEF SDC

foreach library $::env(LIBERTY_FILES) {
  read_liberty $library
}
read_verilog $::env(NETLIST)
link_design stofrac_ctrl
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
