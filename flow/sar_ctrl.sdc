# awasar controller at 250 MHz, 10 clocks a conversion at 25 MS/s

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Corner spread
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets from the mean clock arrival at the registers, because the
# neighbouring blocks take clk beside the controller and not from its tree.
# Before the tree this is plain -clock clk.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Inputs
# comp and bits follow the strobe through the latch and the bit cells, up to
# 1.25 ns at ss_cold, so they take 40% of the period.
set inputs [get_ports {comp bits[*] pd}]
set_input_delay {*}$outside -max [expr 0.4 * $clk_period] $inputs
set_input_delay {*}$outside -min 0.2 $inputs

# pd sets the release synchroniser at any time, and only its release is timed
set_false_path -hold -from [get_ports pd]

# Outputs
# sample falls half a period after the edge that ends tracking, so every output
# budget leaves it room.
set outputs [all_outputs]
set_output_delay {*}$outside -max [expr 0.25 * $clk_period] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
