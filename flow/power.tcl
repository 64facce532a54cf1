# power of the routed logic at the typical library, with activity from a VCD
# env: LIBERTY_FILES NETLIST SPEF SDC VCD SCOPE

source [file join [file dirname [info script]] load.tcl]

read_vcd -scope $::env(SCOPE) $::env(VCD)
report_activity_annotation
report_power -digits 6
