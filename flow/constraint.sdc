# 40 MHz phase clock, both edges used

set period 25.0
set budget [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Port drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Port budgets
# Delays count from the registers' mean clock arrival, so the tree does not eat into them.
if {[info commands at_mean_arrival] eq ""} {
  source /opt/signoff/sdc.tcl
}
set outside [at_mean_arrival clk]
set_input_delay {*}$outside $budget $inputs
set_output_delay {*}$outside $budget [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
