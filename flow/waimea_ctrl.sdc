current_design waimea_ctrl
source /opt/signoff/sdc.tcl

# CLOCKS
set clk_period 16.667
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name fb_clk -period 14.286 [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The feedback count crosses as a Gray code into a two-flop synchroniser, so the two domains share no
# timed path.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fb_clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# The register port and every output belong to clk. Budgets count from the mean clock arrival at the
# registers once the tree is built.
set outside [at_mean_arrival clk]
set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay {*}$outside -max 6.0 $register_inputs
set_input_delay {*}$outside -min 0.5 $register_inputs
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The reset is asynchronous and is released through a two-flop synchroniser in each domain.
set_false_path -from [get_ports rst_n]
