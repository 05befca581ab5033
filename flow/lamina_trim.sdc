current_design lamina_trim

# CLOCK
# lamina_trim runs on the falling edge of the 50 MHz reference.
set clk_period 20.0
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
set_clock_uncertainty 0.1 [get_clocks clk_ref]
set_clock_transition 0.2 [get_clocks clk_ref]

# INPUTS
# The comparator decides on the rising edge and its latch holds cmp. rst_n and the PLL's word are
# taken as launched by rising-edge logic on clk_ref.
set inputs [list cmp rst_n code_in* dbl_in]
set_input_delay -max 2.0 -clock clk_ref [get_ports $inputs]
set_input_delay -min 0.2 -clock clk_ref [get_ports $inputs]
set_input_transition 0.2 [get_ports $inputs]

# OUTPUTS
# det_en gates the comparator clock, so it and the trim must settle before clk_ref rises.
set_output_delay -max 2.0 -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]
set_load 0.01 [all_outputs]
