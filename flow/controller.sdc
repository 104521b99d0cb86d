# ==============================================================================
# controller.sdc  conversion controller timing constraints
# ==============================================================================

# The product runs at 2 MHz; the 4 MHz constraint also covers the stretch rate.
set clk_period 250.0

set io_share     0.2
set input_delay  [expr {$clk_period * $io_share}]
set output_delay [expr {$clk_period * $io_share}]
set output_load  0.010 ;# pF
set port_driver  sg13g2_buf_4

# ------------------------------------------------------------------ clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------ derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------ electrical
set_driving_cell -lib_cell $port_driver [all_inputs]
set_load $output_load [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------ port budgets
# Budgets count from the registers' mean clock arrival once the tree is
# built, and from the clock's source before it. A 20 % share of the period
# each way leaves the rest of the 4 MHz system most of the cycle.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_input_delay  {*}$outside -max $input_delay  $inputs
set_input_delay  {*}$outside -min 0.0           $inputs
set_output_delay {*}$outside -max $output_delay $outputs
set_output_delay {*}$outside -min 0.0           $outputs
