# times in ps, capacitance in fF (asap7 libraries)

set ref_period 4000
set div_period 1550
set mon_period 1500

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]
create_clock -name mon_clk -period $mon_period [get_ports mon_clk]

set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set bus_inputs [get_ports {paddr[*] psel penable pwrite pwdata[*]}]
set ref_outputs [get_ports {prdata[*] pready pslverr band[*] trim[*] en cal sel[*] pre lock irq}]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

set_input_delay -clock ref_clk -max [expr 0.3 * $ref_period] $bus_inputs
set_input_delay -clock ref_clk -min 50 $bus_inputs
set_output_delay -clock ref_clk -max [expr 0.3 * $ref_period] $ref_outputs
set_output_delay -clock ref_clk -min 0 $ref_outputs

# the divider's retiming register takes p at the next divider edge, so p has the whole period
set_output_delay -clock div_clk -max 0 [get_ports {p[*]}]
set_output_delay -clock div_clk -min 0 [get_ports {p[*]}]

# rst_n enters through the reset synchronisers: asserted asynchronously, released on each clock
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# crossings
# The three clocks are asynchronous and cross only through two-flop synchronisers and a toggle handshake
# that holds its data still. Each crossing is bounded to one period of the receiving clock instead of
# being cut, so the handshake's data cannot lag its toggle by more than a cycle.
foreach {launch capture period} [list \
    ref_clk div_clk $div_period  ref_clk mon_clk $mon_period \
    div_clk ref_clk $ref_period  div_clk mon_clk $mon_period \
    mon_clk ref_clk $ref_period  mon_clk div_clk $div_period] {
  set_max_delay -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture] $period
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}
