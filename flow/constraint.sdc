current_design pictil_ctrl

# CLOCKS
create_clock -name ref_clk -period 5.0 [get_ports ref_clk]
create_clock -name fbclk -period 10.0 [get_ports fbclk]

# clk is the Q of the divide-by-2 flop that drives the clk net.
set divider [get_pins -of_objects [get_nets clk] -filter "direction == output"]
create_generated_clock -name clk -source [get_ports ref_clk] -divide_by 2 $divider

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set register_inputs [get_ports {sel write addr[*] wdata[*]}]
set_input_delay -max 2.0 -clock clk $register_inputs
set_input_delay -min 0.0 -clock clk $register_inputs

set clk_outputs [get_ports {rdata[*] band[*] array[*] icp[*] cp_hold vctrl_pre en vco_en lock cal_fail no_lock}]
set_output_delay -max 2.0 -clock clk $clk_outputs
set_output_delay -min 0.0 -clock clk $clk_outputs
set_output_delay -max 2.0 -clock fbclk [get_ports ref_lost]
set_output_delay -min 0.0 -clock fbclk [get_ports ref_lost]

# RESET
# rst_n is asserted asynchronously and released through two flops in each domain. It gets a
# bound on its route instead of recovery and removal checks against any one clock.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CROSSINGS
# fbclk has no phase relation to clk. Every path between them ends on a synchroniser's first flop
# (or on cp_hold, which the pump takes asynchronously), so hold is not checked and setup becomes a
# datapath bound of half a period. The bound keeps the skew across the Gray count's five bits far
# below one fbclk period, so clk never samples two of them in motion. Clock groups would drop the
# bound with the checks.
set_false_path -hold -from [get_clocks fbclk] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks fbclk]
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks fbclk] -to [get_clocks clk]
set_max_delay -ignore_clock_latency 5.0 -from [get_clocks clk] -to [get_clocks fbclk]
