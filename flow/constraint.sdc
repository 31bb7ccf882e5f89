current_design sar_cal
source /opt/signoff/sdc.tcl

# CLOCK
set clk_period 50000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT DELAYS
set budget [expr {0.2 * $clk_period}]
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max $budget [get_ports rst_n]
set_input_delay {*}$outside -min 0 [get_ports rst_n]

# The comparator is strobed on the falling edge and cmp is sampled at the next
# rising edge, so its delay counts from the falling edge.
set_input_delay {*}$outside -clock_fall -max $budget [get_ports cmp]
set_input_delay {*}$outside -clock_fall -min 0 [get_ports cmp]

set_output_delay {*}$outside -max $budget [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
