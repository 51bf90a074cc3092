# CLOCK
set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]

# LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# INPUTS
# The host launches on the rising edge. The decision comes from the latch, which fires at the falling edge, and
# the decision row allows 150 ns from a step 100 ns ahead of the latch clock, so it is there by 300 ns. Every
# input is given until 80 % of the period.
set inputs [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_input_delay -clock clk -max [expr {0.8 * $clk_period}] $inputs
set_input_delay -clock clk -min 0 $inputs

# OUTPUTS
# The analog side uses the controls when the latch fires, so outputs are timed against the falling edge,
# with 40 % of the period before it left to settle. This also times the latch clock, which is clk gated by
# a register and rises with the falling edge, as data. Hold is checked at the rising edge, where the host
# samples.
set_output_delay -clock clk -clock_fall -max [expr {0.4 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 -add_delay [all_outputs]

# RESET
# rst_n is asynchronous. After its release the block idles through its settle count, so a register that
# misses the first edge takes its idle value, or the count its first step, one cycle later. The release gets
# no removal check, and the reset tree must reach every register within one period.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
