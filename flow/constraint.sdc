current_design boota_sequencer

set clock_period 25
if {[info exists ::env(BOOTA_CLOCK_PERIOD)]} {
  set clock_period $::env(BOOTA_CLOCK_PERIOD)
}

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# reset input
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports rst_n]
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports rst_n]

# phase outputs
# each phase drives the gates of its stage and CMFB switches, taken here as 50 fF
set_load 0.05 [all_outputs]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]

# without a transition limit the flow drove the phases through delay cells with 1 ns edges
set_max_transition 0.5 [current_design]
