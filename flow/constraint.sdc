# groca controller, CLK at 240 kHz
source /opt/signoff/sdc.tcl

set clk_period 4166.67
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# Interface cells and derates
set inputs [get_ports {pd bias_ok tm[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk pd bias_ok tm[*]}]
set_load 0.01 $outputs
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets, a fifth of the period outside
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# The tester drives TM with no relation to CLK, and the first synchroniser stage
# is there to take the metastability. Only the hold check is dropped, so the
# setup check against the input budget still bounds the route.
set_false_path -hold -from [get_ports {tm[*]}] -to [get_pins {tm_meta*/D}]

# PD and bias_ok assert the reset at any time. Their release reaches the
# registers through the two release_sync stages, and mode, which is released
# directly, reloads from tm_sync on every edge until run rises two edges later.
# Only the removal check is dropped, and recovery stays timed against the budget.
set_false_path -hold -from [get_ports {pd bias_ok}] -to [get_pins {release_sync*/RESET_B mode*/RESET_B}]
