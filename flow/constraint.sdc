current_design kg_ctrl

set period 20.0
set outside [expr {0.3 * $period}]

# clocks
create_clock -name ref_clk -period $period [get_ports ref_clk]

# band 15 at the preset voltage at the fast corner, divided by 11, is near 200 MHz
create_clock -name div_clk -period 5.0 [get_ports div_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register port and block controls, with 30% of the reference period outside
set register_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock ref_clk -max $outside $register_inputs
set_input_delay -clock ref_clk -min 0.1 $register_inputs
set_output_delay -clock ref_clk -max $outside [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]

# standby, lockwin, goodwin and the reset release are asynchronous and each enters a two-flop
# synchroniser, so they get a one-period bound and no hold check
set asynchronous [get_ports {standby lockwin goodwin rst_n}]
set_input_delay -clock ref_clk 0.0 $asynchronous
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# the Gray count crosses into the reference domain, and its bits must land within one
# divided-clock period of each other
set gray_first [get_cells counter.gray_first*]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div_clk] -to $gray_first
set_false_path -hold -from [get_clocks div_clk] -to $gray_first

# the counter's reset is released while the divider is held, with div_clk idle
set reset_register [get_cells reset_n*]
set_max_delay $period -ignore_clock_latency -from $reset_register -to [get_clocks div_clk]
set_false_path -hold -from $reset_register -to [get_clocks div_clk]
